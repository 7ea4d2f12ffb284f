"""Block case: CLK falls while a dbuf's Z is still high; the next twin stage precharges
with that input high and its other input low.  Chain: dbuf(A=1) -> or2.A, or2.B from
dbuf(A=0); or2 Z -> next or2.A ... (N or2 stages), last Z -> 2 fF.
Measured from CLK fall (10.1 ns, 50%): time for X of each or2 to reach 90 % VDD and
for its Z to fall to 10 % VDD; charge drawn from VPWR during precharge."""
import sys
from run import deck, runall, CORNERS
N = 4
fns = {}
for c in sys.argv[1].split(","):
    vdd = CORNERS[c][0]
    for kind in ["tw", "cv"]:
        db = f"utd_dbuf_{kind}_1"
        lines = [f"VCLK CLK 0 PWL(0 0 2n 0 2.1n {vdd} 10n {vdd} 10.1n 0)",
                 f"VH H 0 {vdd}", "VL L 0 0",
                 f"XD1 CLK H D1 VPWR 0 VPWR 0 {db}",
                 f"XD0 CLK L D0 VPWR 0 VPWR 0 {db}"]
        prev = "D1"
        for i in range(1, N + 1):
            lines.append(f"XO{i} CLK {prev} D0 Z{i} VPWR 0 VPWR 0 r_or2_{kind}")
            prev = f"Z{i}"
        lines.append(f"CL Z{N} 0 2f")
        meas = []
        for i in range(1, N + 1):
            meas += [f"meas tran tx{i} trig v(clk) val={vdd/2} fall=1 targ v(xo{i}.x) val={0.9*vdd} rise=1",
                     f"meas tran tz{i} trig v(clk) val={vdd/2} fall=1 targ v(z{i}) val={0.1*vdd} fall=1",
                     f"meas tran te{i} trig v(clk) val={vdd/2} rise=1 targ v(z{i}) val={vdd/2} rise=1"]
        meas += [f"meas tran td1 trig v(clk) val={vdd/2} fall=1 targ v(d1) val={0.1*vdd} fall=1",
                 "meas tran qpre integ i(vdd) from=10n to=14n",
                 "meas tran ipk min i(vdd) from=10n to=14n"]
        ctl = "tran 1p 14n\n" + "\n".join(meas) + "\nprint " + " ".join(
            [f"tx{i} tz{i} te{i}" for i in range(1, N + 1)]) + " td1 qpre ipk"
        fns[(kind, c)] = deck(f"clkfall_or2chain_{kind}", c, "\n".join(lines), ctl)
res = runall(list(fns.values()))
for (kind, c), fn in fns.items():
    r = res[fn]; g = lambda k: r.get(k, float('nan'))
    print(f"{c} {kind}: dbuf Z fall to 10% {g('td1')*1e12:.0f} ps; Q(VPWR) in precharge {-g('qpre')*1e15:.1f} fC; "
          f"{r.get('_failed','')}")
    for i in range(1, N + 1):
        print(f"   or2 stage {i}: eval CLK->Z {g(f'te{i}')*1e12:6.0f} ps; precharge: X to 90% {g(f'tx{i}')*1e12:6.0f} ps, Z to 10% {g(f'tz{i}')*1e12:6.0f} ps")
