"""or2 and ao21 twin margin vs k, .dc method (CLK high, X nodeset high, 1 mV steps), five corners.
Margin = least twin case - least partner case."""
from run import deck, runall, CORNERS
cells = {
 "or2": (["X1 CLK A 0 Z VPWR 0 VPWR 0 r_or2_{k}"],),
 "ao21": (["X1 CLK 0 0 A Z VPWR 0 VPWR 0 r_ao21_{k}", "X1 CLK H 0 A Z VPWR 0 VPWR 0 r_ao21_{k}",
           "X1 CLK 0 H A Z VPWR 0 VPWR 0 r_ao21_{k}", "X1 CLK A H 0 Z VPWR 0 VPWR 0 r_ao21_{k}",
           "X1 CLK H A 0 Z VPWR 0 VPWR 0 r_ao21_{k}"],),
 "dbuf": (["X1 CLK A Z VPWR 0 VPWR 0 utd_dbuf_{k}_1"],),
}
ks = {"cv": "", "k100": " kw=0.42", "k1125": " kw=0.4725", "k125": " kw=0.525"}
fns = {}
for c in CORNERS:
    vdd = CORNERS[c][0]
    for cell, (insts,) in cells.items():
        for kk, par in ks.items():
            if cell == "dbuf" and kk not in ("cv", "k125"): continue
            for i, inst in enumerate(insts):
                typ = "cv" if kk == "cv" else "tw"
                txt = inst.format(k=typ) + ("" if cell == "dbuf" else par)
                body = f"VCLK CLK 0 {vdd}\nVH H 0 {vdd}\nVA A 0 0\n{txt}\n.nodeset v(x1.x)={vdd} v(z)=0"
                ctl = f"dc VA 0 {vdd} 0.001\nmeas dc th find v(a) when v(z)={vdd/2} rise=1\nprint th"
                fns[(c, cell, kk, i)] = deck(f"dck_{cell}_{kk}_{i}", c, body, ctl)
res = runall(list(fns.values()))
import collections
th = collections.defaultdict(list)
for (c, cell, kk, i), fn in fns.items():
    th[(c, cell, kk)].append(res[fn].get("th", float('nan')))
for cell in cells:
    for c in CORNERS:
        cv = min(th[(c, cell, "cv")])
        row = f"{cell:5s} {c}: partner {cv:.4f} V;"
        for kk in ["k100", "k1125", "k125"]:
            if (c, cell, kk) in th:
                row += f" {kk} {1000*(min(th[(c, cell, kk)]) - cv):+6.1f} mV"
        print(row)
