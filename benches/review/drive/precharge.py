# ----------------------------------------------------------------------------
# precharge.py: precharge delay, shortest CLK low phase, energy per cycle
# ----------------------------------------------------------------------------
# Usage: python3 precharge.py FINGERS[,FINGERS] [CORNER,...] [CELL,...] [WIDTH_PS,...]
# Each cell under test has its input(s) from utd_dbuf_cv_1 drivers on its own
# CLK and drives the A input of an identical cell. Cycle: precharge 0-5 ns,
# evaluate 5-10 ns (cell evaluates), CLK low for W ps, then a second evaluate
# with every input low, in which Z must stay below 10 % of VDD.
import sys
from lib import head, write, run_all, HERE

CORNERS = {"tt": (1.80, 25), "ss": (1.60, 100), "ff": (1.95, -40)}
WIDTHS  = [100, 150, 200, 250, 300, 350, 400, 450, 500, 600, 700, 800]

# DUT inputs driven high (D, from a dbuf) or tied low (L), and the load's side inputs
CELLS = {
    "dbuf_cv": ("D",   ""),
    "and2_tw": ("DD",  "H"),
    "maj3_tw": ("DDL", "HL"),
    "maj3_cv": ("DDL", "HL"),
}

def deck(fingers, corner):
    vdd, temp = CORNERS[corner]
    name = f"precharge_f{fingers}_{corner}" + ("" if len(CELLS) == 4 else "_" + "_".join(CELLS))
    lines = [head(name, corner, vdd, temp, fingers),
             "VPWR vpwr 0 {vdd}",
             "VHI hi 0 PWL(0 0 5.3n 0 5.4n {vdd})",
             "VIN in 0 PWL(0 0 5.3n 0 5.4n {vdd} 10.2n {vdd} 10.3n 0)"]
    control = [".control", "set num_threads=1", f"tran 1p {11.5 + WIDTHS[-1] / 1000 + 3.6}n"]
    level = {"H": "hi", "L": "0"}
    for width in WIDTHS:
        rise2 = 10.0 + width / 1000
        lines.append(f"VCLK{width} clk{width} 0 PWL(0 0 5n 0 5.1n {{vdd}} 10n {{vdd}} 10.1n 0 "
                     f"{rise2}n 0 {rise2 + 0.1}n {{vdd}})")
        for cell, (dut_in, load_in) in CELLS.items():
            tag = f"{cell}_{width}"
            pins = []
            for i, p in enumerate(dut_in):
                if p == "D":
                    lines.append(f"Xdrv{i}_{tag} clk{width} in d{i}_{tag} vpwr 0 vpwr 0 utd_dbuf_cv_1")
                    pins.append(f"d{i}_{tag}")
                else:
                    pins.append(level[p])
            supply = f"vp_{tag}"
            lines.append(f"Vp_{tag} {supply} 0 {{vdd}}")
            lines.append(f"Xdut_{tag} clk{width} {' '.join(pins)} z_{tag} {supply} 0 {supply} 0 utd_{cell}_1")
            side = " ".join(level[p] for p in load_in)
            lines.append(f"Xld_{tag} clk{width} z_{tag} {side} zl_{tag} vpwr 0 vpwr 0 utd_{cell}_1")
            control.append(f"meas tran zend_{tag} find v(z_{tag}) at={rise2 + 3.5}n")
            control.append(f"meas tran xend_{tag} find v(xdut_{tag}.x) at={rise2 + 3.5}n")
            if width == WIDTHS[-1]:
                half = vdd / 2
                control.append(f"meas tran tpre_{cell} trig v(clk{width}) val={half} fall=1 "
                               f"targ v(z_{tag}) val={half} fall=1")
                control.append(f"meas tran tlow_{cell} trig v(clk{width}) val={half} fall=1 "
                               f"targ v(z_{tag}) val={0.1 * vdd} fall=1")
                control.append(f"meas tran q_{cell} integ i(vp_{tag}) from=0.5n to=10.5n")
    control += [".endc", ".end"]
    return write(f"{HERE}/decks/precharge/{name}.sp", "\n".join(lines + control) + "\n")

if __name__ == "__main__":
    fingers_list = [int(f) for f in sys.argv[1].split(",")]
    corners = sys.argv[2].split(",") if len(sys.argv) > 2 else ["tt", "ss"]
    if len(sys.argv) > 3:
        keep = sys.argv[3].split(",")
        for cell in list(CELLS):
            if cell not in keep:
                del CELLS[cell]
    if len(sys.argv) > 4:
        WIDTHS[:] = [int(w) for w in sys.argv[4].split(",")]
    paths = {deck(f, c): (f, c) for f in fingers_list for c in corners}
    results = run_all(list(paths))
    for path, (f, c) in paths.items():
        r = results[path]
        vdd = CORNERS[c][0]
        for cell in CELLS:
            shortest = next((w for w in WIDTHS
                             if r.get(f"zend_{cell}_{w}", 9) < 0.1 * vdd
                             and r.get(f"xend_{cell}_{w}", 0) > 0.9 * vdd), None)
            energy = -r.get(f"q_{cell}", float("nan")) * vdd * 1e15
            print(f"f{f} {c} {cell}: CLK fall to Z 50 % {r.get(f'tpre_{cell}', float('nan'))*1e12:.0f} ps, "
                  f"to Z 10 % {r.get(f'tlow_{cell}', float('nan'))*1e12:.0f} ps, "
                  f"shortest CLK low {shortest} ps, VPWR energy per cycle {energy:.1f} fJ")
