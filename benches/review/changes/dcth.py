"""DC noise threshold by slow ramp after a real precharge (second method of the plan).
CLK low 0-2 ns, high after; noisy input ramps 0 -> VDD over 1 us from 5 ns.
Threshold = noisy input when Z crosses VDD/2."""
import sys
from run import deck, runall, CORNERS
cases = {
 # name: (subckt instance text with nodes CLK N1 N2 ..)
 "dbuf_tw":   "X1 CLK A Z VPWR 0 VPWR 0 utd_dbuf_tw_1",
 "dbuf_cv":   "X1 CLK A Z VPWR 0 VPWR 0 utd_dbuf_cv_1",
 "xdbuf_tw":  "X1 CLK A Z VPWR 0 VPWR 0 ext_dbuf_tw_1",
 "xdbuf_cv":  "X1 CLK A Z VPWR 0 VPWR 0 ext_dbuf_cv_1",
 "and2A_tw":  "X1 CLK A HI Z VPWR 0 VPWR 0 r_and2_tw",
 "and2B_tw":  "X1 CLK HI A Z VPWR 0 VPWR 0 r_and2_tw",
 "and2A_cv":  "X1 CLK A HI Z VPWR 0 VPWR 0 r_and2_cv",
 "and2B_cv":  "X1 CLK HI A Z VPWR 0 VPWR 0 r_and2_cv",
 "or2A_tw":   "X1 CLK A 0 Z VPWR 0 VPWR 0 r_or2_tw",
 "or2A_cv":   "X1 CLK A 0 Z VPWR 0 VPWR 0 r_or2_cv",
 "ao21B1_00_tw": "X1 CLK 0 0 A Z VPWR 0 VPWR 0 r_ao21_tw",
 "ao21B1_10_tw": "X1 CLK HI 0 A Z VPWR 0 VPWR 0 r_ao21_tw",
 "ao21B1_01_tw": "X1 CLK 0 HI A Z VPWR 0 VPWR 0 r_ao21_tw",
 "ao21A1_tw": "X1 CLK A HI 0 Z VPWR 0 VPWR 0 r_ao21_tw",
 "ao21A2_tw": "X1 CLK HI A 0 Z VPWR 0 VPWR 0 r_ao21_tw",
 "ao21B1_00_cv": "X1 CLK 0 0 A Z VPWR 0 VPWR 0 r_ao21_cv",
 "ao21B1_10_cv": "X1 CLK HI 0 A Z VPWR 0 VPWR 0 r_ao21_cv",
 "ao21B1_01_cv": "X1 CLK 0 HI A Z VPWR 0 VPWR 0 r_ao21_cv",
 "ao21A1_cv": "X1 CLK A HI 0 Z VPWR 0 VPWR 0 r_ao21_cv",
 "ao21A2_cv": "X1 CLK HI A 0 Z VPWR 0 VPWR 0 r_ao21_cv",
 "or2A_tw_k100": "X1 CLK A 0 Z VPWR 0 VPWR 0 r_or2_tw kw=0.42",
 "and2A_tw_k100": "X1 CLK A HI Z VPWR 0 VPWR 0 r_and2_tw kw=0.42",
 "and2B_tw_k100": "X1 CLK HI A Z VPWR 0 VPWR 0 r_and2_tw kw=0.42",
}
corners = sys.argv[1].split(",") if len(sys.argv) > 1 else ["tt", "ss"]
sel = sys.argv[2].split(",") if len(sys.argv) > 2 else list(cases)
fns = {}
for c in corners:
    vdd = CORNERS[c][0]
    for n in sel:
        body = f"""VCLK CLK 0 PWL(0 0 2n 0 2.1n {vdd})
VHI HI 0 {vdd}
VA A 0 PWL(0 0 5n 0 1005n {vdd})
{cases[n]}
CL Z 0 2f"""
        ctl = f"""tran 0.1n 1010n 0 0.5n
meas tran th find v(a) when v(z)={vdd/2} rise=1
meas tran xpre find v(x1.x) at=4.9n
print th xpre"""
        fns[(n, c)] = deck("dcth_" + n, c, body, ctl)
res = runall(list(fns.values()))
for (n, c), fn in fns.items():
    r = res[fn]
    print(f"{c} {n:16s} th={r.get('th', float('nan')):.4f} xpre={r.get('xpre', float('nan')):.3f} {r.get('_failed','')}")
