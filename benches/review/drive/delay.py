# ----------------------------------------------------------------------------
# delay.py: CLK-to-Z delay ratio, twin over partner, identical-cell load
# ----------------------------------------------------------------------------
# Usage: python3 delay.py FINGERS[,FINGERS] [CORNER]
# Inputs rise 0.3 ns before CLK (a real precharge first), CLK ramp 0.1 ns.
# Each cell drives the A input of an identical cell whose other inputs let
# A switch Z (maj3 load: B high, C low, as the change C bench).
import sys
from lib import head, write, run_all, HERE

CORNERS = {"tt": (1.80, 25), "ss": (1.60, 100)}

# DUT inputs (H high, L low) and the load's inputs after A
PAIRS = {
    "dbuf": ("H",   ""),
    "and2": ("HH",  "H"),
    "ao21": ("HHL", "HL"),
    "maj3": ("HHL", "HL"),
}

def deck(fingers, corner):
    vdd, temp = CORNERS[corner]
    name = f"delay_f{fingers}_{corner}"
    lines = [head(name, corner, vdd, temp, fingers),
             "VPWR vpwr 0 {vdd}",
             "VCLK clk 0 PWL(0 0 5n 0 5.1n {vdd})",
             "VHI hi 0 PWL(0 0 4.75n 0 4.85n {vdd})"]
    level = {"H": "hi", "L": "0"}
    for pair, (dut_in, load_in) in PAIRS.items():
        for form in ("tw", "cv"):
            tag = f"{pair}_{form}"
            cell = f"utd_{pair}_{form}_1"
            lines.append(f"Xd_{tag} clk {' '.join(level[p] for p in dut_in)} z_{tag} vpwr 0 vpwr 0 {cell}")
            lines.append(f"Xl_{tag} clk z_{tag} {' '.join(level[p] for p in load_in)} zl_{tag} vpwr 0 vpwr 0 {cell}")
    control = [".control", "set num_threads=1", "tran 1p 10n"]
    half = vdd / 2
    for pair in PAIRS:
        for form in ("tw", "cv"):
            tag = f"{pair}_{form}"
            control.append(f"meas tran d_{tag} trig v(clk) val={half} rise=1 targ v(z_{tag}) val={half} rise=1")
        control.append(f"let ratio_{pair} = d_{pair}_tw / d_{pair}_cv")
        control.append(f"print ratio_{pair}")
    control += [".endc", ".end"]
    return write(f"{HERE}/decks/delay/{name}.sp", "\n".join(lines + control) + "\n")

if __name__ == "__main__":
    fingers_list = [int(f) for f in sys.argv[1].split(",")]
    corners = sys.argv[2].split(",") if len(sys.argv) > 2 else ["tt"]
    paths = {deck(f, c): (f, c) for f in fingers_list for c in corners}
    results = run_all(list(paths))
    for path, (f, c) in paths.items():
        r = results[path]
        for pair in PAIRS:
            tw, cv = r.get(f"d_{pair}_tw", float("nan")), r.get(f"d_{pair}_cv", float("nan"))
            print(f"f{f} {c} {pair}: twin {tw*1e12:.1f} ps, partner {cv*1e12:.1f} ps, ratio {tw/cv:.3f}")
