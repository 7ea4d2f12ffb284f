"""Shortest CLK low phase after which or2 (A high in the previous evaluate) holds Z low in the
next evaluate with both inputs low.  A of or2 comes from (i) a dbuf of the same kind whose A
falls during the low phase (Z of dbuf falls one precharge delay after CLK), (ii) an ideal
source falling with CLK (0.1 ns ramp), as a per-cell characterisation would drive it."""
import sys
from run import deck, runall, CORNERS
fns = {}
widths = [w * 1e-12 for w in range(100, 701, 25)]
for c in sys.argv[1].split(","):
    vdd = CORNERS[c][0]
    for kind in ["tw", "cv"]:
        for drv in ["dbuf", "ideal"]:
            for w in widths:
                t1 = 5e-9; t2 = t1 + 0.1e-9 + w  # CLK falls at t1 (ramp 0.1 ns), rises at t2
                clk = f"PWL(0 0 1n 0 1.1n {vdd} {t1} {vdd} {t1+0.1e-9} 0 {t2} 0 {t2+0.1e-9} {vdd})"
                if drv == "dbuf":
                    # dbuf A high in cycle 1, low from CLK fall (flop-like, 100 ps after CLK)
                    a = f"XD CLK DA AIN VPWR 0 VPWR 0 utd_dbuf_{kind}_1\nVDA DA 0 PWL(0 {vdd} {t1+0.1e-9} {vdd} {t1+0.2e-9} 0)"
                else:
                    a = f"VAI AIN 0 PWL(0 0 1n 0 1.1n {vdd} {t1} {vdd} {t1+0.1e-9} 0)"
                body = f"VCLK CLK 0 {clk}\n{a}\nXO CLK AIN 0 Z VPWR 0 VPWR 0 r_or2_{kind}\nCL Z 0 2f"
                ctl = f"tran 1p {t2+2e-9}\nmeas tran zmax max v(z) from={t2+0.3e-9} to={t2+2e-9}\nmeas tran xs find v(xo.x) at={t2}\nprint zmax xs"
                fns[(c, kind, drv, w)] = deck(f"minlow_{kind}_{drv}_{int(w*1e12)}", c, body, ctl)
res = runall(list(fns.values()))
for c in sys.argv[1].split(","):
    vdd = CORNERS[c][0]
    for kind in ["tw", "cv"]:
        for drv in ["dbuf", "ideal"]:
            ok = [w for w in widths if res[fns[(c, kind, drv, w)]].get("zmax", 9) < 0.1 * vdd]
            fail = [w for w in widths if w not in ok]
            wmin = min([w for w in widths if all(x in ok for x in widths if x >= w)], default=float('nan'))
            xs = {int(w*1e12): round(res[fns[(c, kind, drv, w)]].get("xs", 0), 2) for w in widths[::4]}
            print(f"{c} or2_{kind} A from {drv:5s}: shortest passing CLK low (50%-50% +0.1ns) = {wmin*1e12+100:.0f} ps; X at CLK rise {xs}")
