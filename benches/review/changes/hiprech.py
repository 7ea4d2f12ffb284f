"""Change 1: dbuf with A held high through precharge.
Static state at the end of a 5 ns precharge, then evaluate delay into an identical cell.
Cases: A high throughout; A low in precharge, rising 1 ns / 0.2 ns before CLK rises."""
import sys
from run import deck, runall, CORNERS
fns = {}
for c in sys.argv[1].split(","):
    vdd = CORNERS[c][0]
    for cell in ["utd_dbuf_tw_1", "utd_dbuf_cv_1", "ext_dbuf_tw_1", "ext_dbuf_cv_1"]:
        for case, apwl in [("Ahigh", f"PWL(0 {vdd})"), ("Arise1n", f"PWL(0 0 9n 0 9.05n {vdd})"),
                           ("Arise200p", f"PWL(0 0 9.8n 0 9.85n {vdd})")]:
            body = f"""VCLK CLK 0 PWL(0 {vdd} 0.05n {vdd} 0.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0)
VA A 0 {apwl}
X1 CLK A Z VPWR 0 VPWR 0 {cell}
X2 CLK Z Z2 VPWR 0 VPWR 0 {cell}
CL Z2 0 2f"""
            ctl = f"""tran 1p 17n
meas tran x_pre find v(x1.x) at=9.7n
meas tran f_pre find v(x1.f) at=9.7n
meas tran ivpwr_pre find i(vdd) at=8.9n
meas tran ia_pre find i(va) at=8.9n
meas tran tdz trig v(clk) val={vdd/2} rise=1 targ v(z) val={vdd/2} rise=1
meas tran xmin_ev min v(x1.x) from=10n to=15n
meas tran qa integ i(va) from=10n to=15n
print x_pre f_pre ivpwr_pre ia_pre tdz qa"""
            fns[(cell, case, c)] = deck(f"hipre_{cell}_{case}", c, body, ctl)
res = runall(list(fns.values()))
for (cell, case, c), fn in fns.items():
    r = res[fn]
    g = lambda k: r.get(k, float('nan'))
    print(f"{c} {cell:14s} {case:10s} X={g('x_pre'):.3f} F={g('f_pre'):.3f} I(VPWR)={-g('ivpwr_pre')*1e9:8.3f}nA I(A)={-g('ia_pre')*1e9:8.3f}nA tdZ={g('tdz')*1e12:6.1f}ps Qa_eval={-g('qa')*1e15:7.2f}fC {r.get('_failed','')}")
