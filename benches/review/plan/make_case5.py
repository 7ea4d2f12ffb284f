# ------------------------------------------------------------------
# make_case5.py  writes the input and supply energy decks
# ------------------------------------------------------------------
from deckhead import CORNERS, head
CASES = [("twe", "and2_tw", 1), ("twn", "and2_tw", 0),
         ("cve", "and2_cv", 1), ("cvn", "and2_cv", 0)]

for corner, (vdd, temp) in CORNERS.items():
    lines = head(f"case5_{corner}.sp", "and2 energy from VPWR and the input sources", corner, "make_case5.py") + [
        "* two cycles of 5 ns precharge and 5 ns evaluate; the second is measured",
        "Vclk CLK 0 pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0",
        "+ 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0 21n 0)",
    ]
    measures = []
    for tag, cell, a in CASES:
        lines += [
            "",
            f"* {tag}: {cell}, A={a} B=1",
            f"Vp{tag} P{tag} 0 {{vdd}}",
            f"Va{tag} A{tag} 0 {vdd if a else 0}",
            f"Vb{tag} B{tag} 0 {{vdd}}",
            f"X{tag} CLK A{tag} B{tag} Z{tag} P{tag} 0 {cell}",
            f"C{tag} Z{tag} 0 2f",
        ]
        for source in ("p", "a", "b"):
            measures += [
                f"meas tran q{source}c_{tag} integ i(v{source}{tag}) from=10n to=20n",
                f"meas tran q{source}p_{tag} integ i(v{source}{tag}) from=10n to=15n",
                f"meas tran q{source}e_{tag} integ i(v{source}{tag}) from=15n to=20n",
            ]
        measures += [f"meas tran z_{tag} find v(z{tag}) at=19.9n",
                     f"meas tran x_{tag} find v(x{tag}.x) at=14.9n"]
    lines += ["", ".control", "set num_threads=1", "tran 1p 21n 0 2p"]
    lines += measures
    lines += [".endc", ".end", ""]
    with open(f"case5_{corner}.sp", "w") as deck:
        deck.write("\n".join(lines))
