# ------------------------------------------------------------------
# make_case1.py  writes the static-high-input precharge decks
# ------------------------------------------------------------------
from deckhead import CORNERS, head

RULE = "* " + "=" * 66

# title, sources (name, node, value), instances, load cap and extra measures, with # for the case number
# an extra measure iD is the current of source vD#, x.N an inner node of X#, N the node N#
CASES = [
    ("or2_tw, A=1 B=0 ideal",
     [("Va#", "A#", "{vdd}"), ("Vb#", "B#", "0")],
     ["X#   CLK A# B# Z# P# 0 or2_tw"],
     "C#", ["ia", "ib", "x.f"]),
    ("or2_tw, A=1 ideal, B low from kit-like inverter",
     [("Vd#", "D#", "{vdd}"), ("Va#", "A#", "{vdd}"), ("Vi#", "I#", "{vdd}")],
     ["Xinv# I# B# D# 0 kinv", "X#   CLK A# B# Z# P# 0 or2_tw"],
     "C#", ["ia", "id", "b"]),
    ("or2_cv, A=1 B=0 ideal",
     [("Va#", "A#", "{vdd}"), ("Vb#", "B#", "0")],
     ["X#   CLK A# B# Z# P# 0 or2_cv"],
     "C#", []),
    ("or2_tw, A=0 B=0 ideal",
     [("Va#", "A#", "0"), ("Vb#", "B#", "0")],
     ["X#   CLK A# B# Z# P# 0 or2_tw"],
     "C#", []),
    ("ao21_tw, A1=A2=1 B1=0 ideal",
     [("Va#", "A#", "{vdd}"), ("Vc#", "C#", "{vdd}"), ("Vb#", "B#", "0")],
     ["X#   CLK A# C# B# Z# P# 0 ao21_tw"],
     "C#z", ["ia", "ic", "ib"]),
    ("ao21_cv, A1=A2=1 B1=0 ideal",
     [("Va#", "A#", "{vdd}"), ("Vc#", "C#", "{vdd}"), ("Vb#", "B#", "0")],
     ["X#   CLK A# C# B# Z# P# 0 ao21_cv"],
     "C#z", []),
    ("or2_tw, A=1 and B=0 both from kit-like inverters",
     [("Vd#", "D#", "{vdd}"), ("Vi#a", "I#A", "0"), ("Vi#b", "I#B", "{vdd}")],
     ["Xinv#a I#A A# D# 0 kinv", "Xinv#b I#B B# D# 0 kinv", "X#   CLK A# B# Z# P# 0 or2_tw"],
     "C#", ["id", "a", "b"]),
]


def source(name, node, value):
    return f"{name:<4} {node:<3} 0 {value}"


def case_lines(n, title, sources, instances, cap):
    lines = ["", RULE, f"* {title}", RULE, source(f"Vp{n}", f"P{n}", "{vdd}")]
    lines += [source(name.replace("#", str(n)), node.replace("#", str(n)), value)
              for name, node, value in sources]
    lines += [instance.replace("#", str(n)) for instance in instances]
    lines.append(f"{cap.replace('#', str(n)):<4} Z{n} 0 2f")
    return lines


def measures(n, extra):
    at, window = "at=11.99n", "from=11n to=12n"
    lines = [
        f"meas tran x{n} find v(x{n}.x) {at}",
        f"meas tran z{n} find v(z{n}) {at}",
        f"meas tran i{n} avg i(vp{n}) {window}",
    ]
    for item in extra:
        if item.startswith("i"):
            lines.append(f"meas tran {item}{n} avg i(v{item[1:]}{n}) {window}")
        elif item.startswith("x."):
            lines.append(f"meas tran {item[2:]}{n} find v(x{n}.{item[2:]}) {at}")
        else:
            lines.append(f"meas tran {item}{n} find v({item}{n}) {at}")
    return lines


for corner in CORNERS:
    name = f"case1_{corner}.sp"
    lines = head(name, "precharge with a static high input", corner, "make_case1.py") + [
        "* clock: precharge 0-2 ns, evaluate 2-7 ns, precharge 7-12 ns",
        "* X, Z and currents are taken over the last 1 ns of precharge",
        "Vclk CLK 0 pwl(0 0 1.95n 0 2.05n {vdd} 6.95n {vdd} 7.05n 0 12n 0)",
    ]
    controls = ["", ".control", "set num_threads=1", "tran 1p 12n 0 2p"]
    for n, (title, sources, instances, cap, extra) in enumerate(CASES, start=1):
        lines += case_lines(n, title, sources, instances, cap)
        controls += measures(n, extra)

    # state of case 1 at the end of the first precharge
    controls += [
        "meas tran x1p find v(x1.x) at=1.9n",
        "meas tran i1p avg i(vp1) from=1n to=1.9n",
    ]
    lines += controls + [".endc", ".end", ""]
    with open(name, "w") as deck:
        deck.write("\n".join(lines))
