# ----------------------------------------------------------------------------
# drive_var.py: maj3 twin driven by library outputs, bench variants
# ----------------------------------------------------------------------------
# Usage: python3 drive_var.py VARIANT FINGERS CORNER VDD TEMP [SEED ...]
# Variants change one thing against the change C bench:
#   base      dbuf_cv_1 drivers, as drive_maj3_1.sp
#   and2tw    each input from utd_and2_tw_1 (both its inputs rising)
#   ao21tw    each input from utd_ao21_tw_1 (A1 and A2 rising, B1 low)
#   fan2      each dbuf also drives the A input of a second maj3 twin (B high, C low)
#   late2 / late5   the second input of each vector arrives 2 or 5 ns after the first
import sys
from lib import head, write, run_all, HERE

VECTORS = [("ab", "AB"), ("ac", "AC"), ("bc", "BC"), ("abc", "ABC")]
PERIOD = 30.0

def pwl(times_high, vdd):
    points = ["0 0"]
    for rise, fall in times_high:
        points += [f"{rise}n 0", f"{rise + 0.8}n {vdd}", f"{fall}n {vdd}", f"{fall + 0.1}n 0"]
    return "PWL(" + " ".join(points) + ")"

def deck(variant, fingers, corner, vdd, temp, seed=None):
    name = f"{variant}_f{fingers}_{corner}_{vdd}_{temp}" + (f"_s{seed}" if seed is not None else "")
    late = {"late2": 2.0, "late5": 5.0}.get(variant, 0.0)
    lines = [head(name, corner, vdd, temp, fingers, seed is not None, seed),
             "VPWR vpwr 0 {vdd}", "VGND vgnd 0 0",
             "VCLK clk_src 0 PULSE(0 {vdd} 15n 100p 100p 14.9n 30n)",
             "Xclk clk_src vgnd vgnd vpwr vpwr clk sky130_fd_sc_hd__clkbuf_4",
             "VLB lb 0 PULSE(0 {vdd} 15.1n 800p 100p 14.3n 30n)"]
    for pin in "abc":
        highs = []
        for i, (_, vec) in enumerate(VECTORS):
            if pin.upper() in vec:
                start = 15 + PERIOD * i + 0.1
                if late and pin.upper() == vec[1]:
                    start += late
                highs.append((start, 15 + PERIOD * i + 15.2))
        lines.append(f"V{pin} {pin}_in 0 {pwl(highs, '{vdd}')}")
        if variant == "and2tw":
            lines.append(f"Xd{pin} clk {pin}_in {pin}_in {pin} vpwr vgnd vpwr vgnd utd_and2_tw_1")
        elif variant == "ao21tw":
            lines.append(f"Xd{pin} clk {pin}_in {pin}_in vgnd {pin} vpwr vgnd vpwr vgnd utd_ao21_tw_1")
        else:
            lines.append(f"Xd{pin} clk {pin}_in {pin} vpwr vgnd vpwr vgnd utd_dbuf_cv_1")
        if variant == "fan2":
            lines.append(f"Xf{pin} clk {pin} lb vgnd zf{pin} vpwr vgnd vpwr vgnd utd_maj3_tw_1")
    lines += ["Xdut clk a b c z vpwr vgnd vpwr vgnd utd_maj3_tw_1",
              "Xload clk z lb vgnd zl vpwr vgnd vpwr vgnd utd_maj3_tw_1",
              ".tran 0.1n 121n"]
    control = [".control", "set num_threads=1", "run", f"let high = 0.9 * {vdd}"]
    for i, (tag, _) in enumerate(VECTORS):
        t0 = 15 + PERIOD * i
        control += [f"meas tran z_{tag} find v(z) at={t0 + 14.9}n",
                    f"meas tran zl_{tag} find v(zl) at={t0 + 14.9}n",
                    f"meas tran e_{tag} when v(z)=$&high rise=1 from={t0}n to={t0 + 15}n"]
        if variant == "fan2":
            control.append(f"meas tran zf_{tag} find v(zfa) at={t0 + 14.9}n")
    control += [".endc", ".end"]
    return write(f"{HERE}/decks/var/{name}.sp", "\n".join(lines + control) + "\n")

def summary(path, r, vdd):
    parts = []
    for i, (tag, _) in enumerate(VECTORS):
        z = r.get(f"z_{tag}", float("nan")) / vdd
        e = r.get(f"e_{tag}")
        t = f"{(e - (15 + PERIOD * i) * 1e-9) * 1e9:.2f}" if e else "--"
        zl = r.get(f"zl_{tag}", float("nan")) / vdd
        parts.append(f"{tag}: z={z:.3f} t={t} zl={zl:.2f}")
    return path.rsplit("/", 1)[1][:-3] + "  " + " | ".join(parts)

if __name__ == "__main__":
    variant, fingers, corner, vdd, temp = sys.argv[1:6]
    seeds = [int(s) for s in sys.argv[6:]] or [None]
    paths = {deck(variant, int(fingers), corner, float(vdd), int(temp), s): s for s in seeds}
    results = run_all(list(paths))
    for path, r in results.items():
        print(summary(path, r, float(vdd)))
