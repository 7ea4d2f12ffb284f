# ----------------------------------------------------------------------------
# keeper.py: keeper hold at ff, 1.95 V, 125 C, every central cell
# ----------------------------------------------------------------------------
# Usage: python3 keeper.py FINGERS[,FINGERS]
# Full precharge 0-5 ns, then a 1 us evaluate with every input low.
import sys
from lib import head, write, run_all, HERE, CELLS

INPUTS = {"dbuf": 1, "and2": 2, "ao21": 3, "maj3": 3}

def deck(fingers):
    name = f"keeper_f{fingers}"
    lines = [head(name, "ff", 1.95, 125, fingers),
             "VPWR vpwr 0 {vdd}",
             "VCLK clk 0 PWL(0 0 5n 0 5.1n {vdd})"]
    control = [".control", "set num_threads=1", "tran 0.1n 1005.1n 0 0.5n"]
    for cell in CELLS:
        tag = cell[4:-2]
        pins = " ".join(["0"] * INPUTS[tag[:4]])
        lines.append(f"X{tag} clk {pins} z_{tag} vpwr 0 vpwr 0 {cell}")
        lines.append(f"C{tag} z_{tag} 0 2f")
        control.append(f"meas tran xmin_{tag} min v(x{tag}.x) from=5.1n to=1005.1n")
        control.append(f"meas tran zmax_{tag} max v(z_{tag}) from=5.1n to=1005.1n")
    control += [".endc", ".end"]
    return write(f"{HERE}/decks/keeper/{name}.sp", "\n".join(lines + control) + "\n")

if __name__ == "__main__":
    paths = {deck(int(f)): f for f in sys.argv[1].split(",")}
    for path, r in run_all(list(paths)).items():
        for cell in CELLS:
            tag = cell[4:-2]
            print(f"f{paths[path]} {cell}: x_min {r[f'xmin_{tag}']/1.95:.4f} VDD, z_max {r[f'zmax_{tag}']*1e3:.2f} mV")
