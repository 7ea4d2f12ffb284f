# Issue 4 pre-layout checks

All runs use the cells in cells.sp (pre-layout, bodies on the rails, 2 fF on every Z,
twin and2/or2/ao21/dbuf with inputs and foot at 0.525 um, partners at 0.42 um,
keeper 0.42 / 1.0, pull-up 3.0 um). tt is 1.8 V 25 C and ss is 1.6 V 100 C.
`./run.sh` rebuilds and reruns every deck (about 75 s on one thread per run).

## 1. Static high input during precharge (case1_tt.sp, case1_ss.sp)

The table gives X and Z at the end of a 5 ns precharge that follows an evaluate, and
the current drawn from VPWR over the last 1 ns.

| Cell and inputs | X tt (V) | Z tt (V) | I(VPWR) tt | X ss (V) | I(VPWR) ss |
|---|---|---|---|---|---|
| or2_tw, A=1 B=0, ideal | 1.179 | 0.0006 | 48.8 uA | 1.129 | 25.6 uA |
| or2_tw, A=1, B from kit-like inverter | 1.247 | 0.0001 | 45.8 uA | 1.186 | 23.7 uA |
| or2_tw, A and B from inverters | 1.247 | 0.0001 | 45.8 uA | 1.186 | 23.7 uA |
| or2_cv, A=1 B=0 | 1.800 | 0.0000 | 4 nA | 1.600 | 5 nA |
| or2_tw, A=0 B=0 | 1.800 | 0.0000 | 7 pA | 1.600 | 8 pA |
| ao21_tw, A1=A2=1 B1=0 | 1.203 | 0.0003 | 47.8 uA | 1.159 | 24.6 uA |
| ao21_cv, A1=A2=1 B1=0 | 1.800 | 0.0000 | 8 nA | 1.600 | 10 nA |

The current runs from VPWR through the precharge device, the on input, F and the low
input's twin into the low input's driver (B held at 67 mV by the inverter at tt).
and2_tw with A=0 B=1 held through precharge shows the same path between the input
drivers (B to A, about 81 uA at tt) with X at 1.800 V (case5 decks).

The case 1 decks were written again by make_case1.py, which replaced the committed copies,
and run with ngspice 45. Every figure of the table above came out the same to the digits shown.

## 2. Chain with idle loads (case2_tt.sp, case2_ss.sp)

A twin dbuf (A=1) drives B of N and2_tw loads. Load 1 has A=1. "mixed" sets A=0 on
the other loads, "all" sets A=1 on every load. Times are from CLK 50 % to load 1's Z
crossing 0.9 V; "stall" means it never crossed within the 5 ns evaluate.

| N | tt mixed | tt all | ss mixed | ss all |
|---|---|---|---|---|
| 1 | 288 ps | 288 ps | 449 ps | 449 ps |
| 2 | 388 ps | 355 ps | 539 ps | 510 ps |
| 3 | stall (drv Z 0.93 V) | 1478 ps | 859 ps | 671 ps |
| 4 | stall (drv Z 0.54 V) | stall (drv Z 0.54 V) | stall (drv Z 0.82 V) | 3986 ps |

With idle loads the driver's VPWR carries 133, 331 and 369 uA at tt (68, 133 and
223 uA at ss) for N = 2, 3 and 4 until CLK falls. In the tt N=3 stall, load 1 sits
with X at 1.79 V, N1 at 1.03 V and F at 0.24 V.

A stalled point fails its t09 and th measures, so `run.sh` counts 6 failed measures for
case2_tt and 2 for case2_ss. A full `sh plan/run.sh` with ngspice 45, after the generators
moved to one head, gave these counts and the times and driver voltages of the table above.

## 4. Input falling during evaluate (case4_tt.sp, case4_ss.sp)

A falls 0.3 ns after CLK rises. Z of dbuf_tw rises 107 ps (tt) and 162 ps (ss) after
CLK, stays at VDD for the rest of evaluate (minimum 1.800 / 1.600 V) and falls 198 ps
(tt) and 312 ps (ss) after CLK falls. X floats at about -0.1 V. dbuf_cv behaves the
same.

## 5. Input driver energy (case5_tt.sp, case5_ss.sp)

Energy is VDD times the charge drawn from a source, and the cycle is 5 ns precharge
and 5 ns evaluate with static inputs.

| Cell and inputs | VPWR per cycle tt | B source, evaluate tt | B source, precharge tt | VPWR per cycle ss | B source, evaluate ss |
|---|---|---|---|---|---|
| and2_tw, A=B=1 | 41.1 fJ | 8.1 fJ | -1.6 fJ | 32.2 fJ | 5.5 fJ |
| and2_tw, A=0 B=1 | 0.0 fJ | 1226 fJ | 729 fJ | 0.0 fJ | 558 fJ |
| and2_cv, A=B=1 | 38.4 fJ | 1.1 fJ | -1.1 fJ | 30.0 fJ | 0.8 fJ |
| and2_cv, A=0 B=1 | 0.0 fJ | 0.03 fJ | -0.03 fJ | 0.0 fJ | 0.01 fJ |

The non-evaluating twin's B source averages 136 uA over evaluate at tt (70 uA at ss).
At ss its precharge figure is 314 fJ.
