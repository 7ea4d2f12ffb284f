# ------------------------------------------------------------------
# make_case4.py  writes the falling-input decks for case 4
# ------------------------------------------------------------------
from deckhead import CORNERS, head

for corner, (vdd, temp) in CORNERS.items():
    lines = head(f"case4_{corner}.sp", "dbuf with A falling 0.3 ns into evaluate", corner, "make_case4.py") + [
        "* CLK 50 % rise at 2.0 ns, fall at 7.0 ns; A 50 % fall at 2.3 ns",
        "Vclk CLK 0 pwl(0 0 1.95n 0 2.05n {vdd} 6.95n {vdd} 7.05n 0 10n 0)",
        "Va   A   0 pwl(0 {vdd} 2.25n {vdd} 2.35n 0 10n 0)",
    ]
    measures = []
    for tag in ("tw", "cv"):
        lines += [
            "",
            f"Vp{tag} P{tag} 0 {{vdd}}",
            f"X{tag} CLK A Z{tag} P{tag} 0 dbuf_{tag}",
            f"C{tag} Z{tag} 0 2f",
        ]
        measures += [
            f"meas tran rise_{tag} trig v(clk) val={vdd/2} rise=1 targ v(z{tag}) val={vdd/2} rise=1",
            f"meas tran fall_{tag} trig v(clk) val={vdd/2} fall=1 targ v(z{tag}) val={vdd/2} fall=1",
            f"meas tran zmin_{tag} min v(z{tag}) from=2.5n to=6.95n",
            f"meas tran xmax_{tag} max v(x{tag}.x) from=2.5n to=6.95n",
            f"meas tran z69_{tag} find v(z{tag}) at=6.9n",
        ]
    lines += ["", ".control", "set num_threads=1", "tran 1p 10n 0 2p"]
    lines += measures
    lines += [".endc", ".end", ""]
    with open(f"case4_{corner}.sp", "w") as deck:
        deck.write("\n".join(lines))
