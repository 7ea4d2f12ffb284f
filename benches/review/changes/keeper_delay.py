"""(a) keeper hold at ff, 1.95 V, 125 C: inputs low, 1 us evaluate after 5 ns precharge, min X/VDD.
(b) delay ratio bench (pre-layout): CLK->Z evaluate, each cell driving A of an identical cell, CLK ramp 0.1 ns, tt."""
from run import deck, runall, CORNERS
K = {"dbuf_tw": "X1 CLK 0 Z VPWR 0 VPWR 0 utd_dbuf_tw_1", "dbuf_cv": "X1 CLK 0 Z VPWR 0 VPWR 0 utd_dbuf_cv_1",
     "xdbuf_tw": "X1 CLK 0 Z VPWR 0 VPWR 0 ext_dbuf_tw_1", "xdbuf_cv": "X1 CLK 0 Z VPWR 0 VPWR 0 ext_dbuf_cv_1",
     "and2_tw": "X1 CLK 0 0 Z VPWR 0 VPWR 0 r_and2_tw", "and2_cv": "X1 CLK 0 0 Z VPWR 0 VPWR 0 r_and2_cv",
     "or2_tw": "X1 CLK 0 0 Z VPWR 0 VPWR 0 r_or2_tw", "or2_cv": "X1 CLK 0 0 Z VPWR 0 VPWR 0 r_or2_cv"}
fns = {}
vdd = 1.95
for n, inst in K.items():
    body = f"VCLK CLK 0 PWL(0 0 5n 0 5.1n {vdd})\n{inst}\nCL Z 0 2f"
    ctl = f"tran 0.1n 1006n\nmeas tran xmin min v(x1.x) from=6n to=1006n\nlet r = xmin/{vdd}\nprint r"
    fns[("keep", n)] = deck("keeper_" + n, "ff", body, ctl, temp=125)
D = {"dbuf": ("X1 CLK H Z VPWR 0 VPWR 0 utd_dbuf_{k}_1", "X2 CLK Z Z2 VPWR 0 VPWR 0 utd_dbuf_{k}_1"),
     "xdbuf": ("X1 CLK H Z VPWR 0 VPWR 0 ext_dbuf_{k}_1", "X2 CLK Z Z2 VPWR 0 VPWR 0 ext_dbuf_{k}_1"),
     "and2": ("X1 CLK H H Z VPWR 0 VPWR 0 r_and2_{k}", "X2 CLK Z H Z2 VPWR 0 VPWR 0 r_and2_{k}"),
     "or2": ("X1 CLK H 0 Z VPWR 0 VPWR 0 r_or2_{k}", "X2 CLK Z 0 Z2 VPWR 0 VPWR 0 r_or2_{k}")}
for c in ["tt", "ss"]:
    v = CORNERS[c][0]
    for n, (a, b) in D.items():
        for k in ["tw", "cv"]:
            body = f"VCLK CLK 0 PWL(0 0 2n 0 2.1n {v})\nVH H 0 {v}\n{a.format(k=k)}\n{b.format(k=k)}\nCL Z2 0 2f"
            ctl = f"tran 1p 4n\nmeas tran td trig v(clk) val={v/2} rise=1 targ v(z) val={v/2} rise=1\nprint td"
            fns[("delay", n, k, c)] = deck(f"delay_{n}_{k}", c, body, ctl)
res = runall(list(fns.values()))
for key, fn in fns.items():
    if key[0] == "keep":
        print(f"keeper ff 1.95V 125C {key[1]:9s} min X/VDD = {res[fn].get('r', float('nan')):.4f}")
for c in ["tt", "ss"]:
    for n in D:
        a = res[fns[("delay", n, "tw", c)]].get("td", float('nan')); b = res[fns[("delay", n, "cv", c)]].get("td", float('nan'))
        print(f"delay {c} {n:6s} tw {a*1e12:6.1f} ps cv {b*1e12:6.1f} ps ratio {a/b:.3f}")
