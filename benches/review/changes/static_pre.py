"""Static precharge state (CLK low, 5 ns): X, I(VPWR), input source currents, or2_tw A=1 B=0, and2_tw A=0 B=1, dbuf_tw A=1."""
from run import deck, runall, CORNERS
C = {"or2_tw_A1B0": "X1 CLK A B Z VPWR 0 VPWR 0 r_or2_tw\nVA A 0 {v}\nVB B 0 0",
     "or2_cv_A1B0": "X1 CLK A B Z VPWR 0 VPWR 0 r_or2_cv\nVA A 0 {v}\nVB B 0 0",
     "and2_tw_A0B1": "X1 CLK A B Z VPWR 0 VPWR 0 r_and2_tw\nVA A 0 0\nVB B 0 {v}",
     "dbuf_tw_A1": "X1 CLK A Z VPWR 0 VPWR 0 utd_dbuf_tw_1\nVA A 0 {v}\nVB B 0 0",
     "xdbuf_tw_A1": "X1 CLK A Z VPWR 0 VPWR 0 ext_dbuf_tw_1\nVA A 0 {v}\nVB B 0 0"}
fns = {}
for c in ["tt", "ss"]:
    v = CORNERS[c][0]
    for n, b in C.items():
        fns[(n, c)] = deck("static_" + n, c, "VCLK CLK 0 0\n" + b.format(v=v) + "\nCL Z 0 2f",
            "tran 10p 5n\nmeas tran x find v(x1.x) at=5n\nmeas tran z find v(z) at=5n\nmeas tran ip find i(vdd) at=5n\nmeas tran ia find i(va) at=5n\nmeas tran ib find i(vb) at=5n\nprint x z ip ia ib")
r = runall(list(fns.values()))
for (n, c), fn in fns.items():
    g = r[fn]
    print(f"{c} {n:14s} X={g['x']:.3f} Z={g['z']*1e3:.2f}mV I(VPWR)={-g['ip']*1e6:9.4f}uA I(A)={-g['ia']*1e6:9.4f}uA I(B)={-g['ib']*1e6:9.4f}uA")
