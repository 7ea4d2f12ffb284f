"""or2 delay ratio (pre-layout, tt) at k = 1.0 and 1.25: each cell driving A of an identical cell."""
from run import deck, runall
v = 1.8; fns = {}
for k, par in [("cv", ""), ("k100", " kw=0.42"), ("k125", " kw=0.525")]:
    t = "cv" if k == "cv" else "tw"
    body = f"VCLK CLK 0 PWL(0 0 2n 0 2.1n {v})\nVH H 0 {v}\nX1 CLK H 0 Z VPWR 0 VPWR 0 r_or2_{t}{par}\nX2 CLK Z 0 Z2 VPWR 0 VPWR 0 r_or2_{t}{par}\nCL Z2 0 2f"
    fns[k] = deck(f"or2delay_{k}", "tt", body, f"tran 1p 4n\nmeas tran td trig v(clk) val=0.9 rise=1 targ v(z) val=0.9 rise=1\nprint td")
r = runall(list(fns.values()))
cv = r[fns["cv"]]["td"]
for k in fns: print(k, f"{r[fns[k]]['td']*1e12:.1f} ps ratio {r[fns[k]]['td']/cv:.3f}")
