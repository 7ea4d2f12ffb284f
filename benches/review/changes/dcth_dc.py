"""Cross-check with the plan's .dc method: CLK high, X set high by .nodeset, A 0..VDD in 1 mV."""
import sys
from run import deck, runall, CORNERS
cases = {
 "or2A_tw":  "X1 CLK A 0 Z VPWR 0 VPWR 0 r_or2_tw",
 "or2A_cv":  "X1 CLK A 0 Z VPWR 0 VPWR 0 r_or2_cv",
 "or2A_tw_k1125":  "X1 CLK A 0 Z VPWR 0 VPWR 0 r_or2_tw kw=0.4725",
 "or2A_tw_k100":  "X1 CLK A 0 Z VPWR 0 VPWR 0 r_or2_tw kw=0.42",
 "ao21B1_00_tw": "X1 CLK 0 0 A Z VPWR 0 VPWR 0 r_ao21_tw",
 "ao21B1_00_cv": "X1 CLK 0 0 A Z VPWR 0 VPWR 0 r_ao21_cv",
 "dbuf_tw":   "X1 CLK A Z VPWR 0 VPWR 0 utd_dbuf_tw_1",
 "dbuf_cv":   "X1 CLK A Z VPWR 0 VPWR 0 utd_dbuf_cv_1",
}
fns = {}
for c in sys.argv[1].split(","):
    vdd = CORNERS[c][0]
    for n, inst in cases.items():
        body = f"VCLK CLK 0 {vdd}\nVHI HI 0 {vdd}\nVA A 0 0\n{inst}\n.nodeset v(x1.x)={vdd} v(z)=0"
        ctl = f"""dc VA 0 {vdd} 0.001
meas dc th find v(a) when v(z)={vdd/2} rise=1
let xr = v(x1.x)
print th"""
        fns[(n, c)] = deck("dcdc_" + n, c, body, ctl)
res = runall(list(fns.values()))
for (n, c), fn in fns.items():
    r = res[fn]
    print(f"{c} {n:16s} th={r.get('th', float('nan')):.4f} {r.get('_failed','')}")
