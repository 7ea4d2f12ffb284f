# ------------------------------------------------------------------
# make_case2.py  writes the chain and probe decks for case 2
# ------------------------------------------------------------------
from deckhead import CORNERS, head

for corner, (vdd, temp) in CORNERS.items():
    lines = head(f"case2_{corner}.sp", "twin dbuf driving B of N and2_tw loads", corner, "make_case2.py") + [
        "* clock: precharge 0-2 ns, evaluate 2-7 ns, precharge 7-10 ns",
        "Vclk CLK 0 pwl(0 0 1.95n 0 2.05n {vdd} 6.95n {vdd} 7.05n 0 10n 0)",
        "Vhi  HI  0 {vdd}",
        "Vlo  LO  0 0",
    ]
    measures = []
    for count in (1, 2, 3, 4):
        for mode in ("mix", "all"):
            tag = f"{mode}{count}"
            lines += [
                "",
                f"* {tag}: load 1 has A=1, others A={'0' if mode == 'mix' else '1'}",
                f"Vp{tag} P{tag} 0 {{vdd}}",
                f"Xd{tag} CLK HI D{tag} P{tag} 0 dbuf_tw",
            ]
            for load in range(1, count + 1):
                a = "HI" if (load == 1 or mode == "all") else "LO"
                lines += [
                    f"Xl{tag}_{load} CLK {a} D{tag} Z{tag}_{load} P{tag} 0 and2_tw",
                    f"Cl{tag}_{load} Z{tag}_{load} 0 2f",
                ]
            measures += [
                f"meas tran t09_{tag} trig v(clk) val={vdd/2} rise=1 targ v(z{tag}_1) val=0.9 rise=1",
                f"meas tran th_{tag} trig v(clk) val={vdd/2} rise=1 targ v(z{tag}_1) val={vdd/2} rise=1",
                f"meas tran td_{tag} trig v(clk) val={vdd/2} rise=1 targ v(d{tag}) val={vdd/2} rise=1",
                f"meas tran dz_{tag} find v(d{tag}) at=6.9n",
                f"meas tran ip_{tag} avg i(vp{tag}) from=6n to=6.9n",
                f"meas tran z1_{tag} find v(z{tag}_1) at=6.9n",
                f"meas tran x1_{tag} find v(xl{tag}_1.x) at=6.9n",
            ]
    lines += ["", ".control", "set num_threads=1", "tran 1p 10n 0 2p"]
    lines += measures
    lines += [".endc", ".end", ""]
    with open(f"case2_{corner}.sp", "w") as deck:
        deck.write("\n".join(lines))

# waveform probes at tt of the all-4 and mix-3 points
PROBES = {
    "all4": ("four evaluating loads", ["HI", "HI", "HI", "HI"],
             "v(clk) v(xd.x) v(d) v(xl1.x) v(xl1.n1) v(xl1.f) v(z1) i(vp)"),
    "mix3": ("one evaluating and two idle loads", ["HI", "LO", "LO"],
             "v(clk) v(d) v(xl1.x) v(xl1.n1) v(xl1.f) v(z1) v(xl2.x) v(xl2.f) v(xl2.n1)"),
}
for tag, (title, inputs, signals) in PROBES.items():
    name = f"case2_probe_{tag}_tt"
    lines = head(f"{name}.sp", f"waveforms of tt, {title}", "tt", "make_case2.py") + [
        "Vclk CLK 0 pwl(0 0 1.95n 0 2.05n {vdd} 6.95n {vdd} 7.05n 0 10n 0)",
        "Vhi  HI  0 {vdd}",
    ]
    if "LO" in inputs:
        lines.append("Vlo  LO  0 0")
    lines += ["Vp P 0 {vdd}", "Xd CLK HI D P 0 dbuf_tw"]
    lines += [f"Xl{load} CLK {a} D Z{load} P 0 and2_tw" for load, a in enumerate(inputs, start=1)]
    lines += [f"C{load} Z{load} 0 2f" for load in range(1, len(inputs) + 1)]
    lines += [".control", "set num_threads=1", "tran 1p 10n 0 2p",
              f"wrdata {name}.txt {signals}", ".endc", ".end", ""]
    with open(f"{name}.sp", "w") as deck:
        deck.write("\n".join(lines))
