# ----------------------------------------------------------------------------
# drive.py: the change C bench (drive_maj3_1.sp) under a review header
# ----------------------------------------------------------------------------
import os
import sys
from lib import head, write, run_all, HERE

BENCH = open(os.path.join(HERE, "..", "..", "drive_maj3_1.sp")).read().split("\n", 1)[1]

def deck(fingers, corner, vdd, temp, seed=None, bench=BENCH, tag="drive"):
    name = f"{tag}_f{fingers}_{corner}_{vdd}_{temp}" + (f"_s{seed}" if seed is not None else "")
    text = head(name, corner, vdd, temp, fingers, seed is not None, seed)
    text += bench.replace(".control\n", ".control\nset num_threads=1\n", 1)
    return write(f"{HERE}/decks/{tag}/{name}.sp", text)

def report(results):
    for path, r in results.items():
        times = " ".join(f"{k}={r[k]:.2f}" for k in ("t_ab", "t_ac", "t_bc", "t_abc") if k in r)
        zs = " ".join(f"{k}={r.get(k, float('nan')):.3f}" for k in ("z_ab", "z_ac", "z_bc", "z_abc", "z_min"))
        print(path.rsplit("/", 1)[1][:-3], zs, times, "ERR" if "_errors" in r else "")

if __name__ == "__main__":
    runs = [a.split(":") for a in sys.argv[1:]]
    paths = [deck(int(f), c, float(v), int(t), None if len(x) == 0 else int(x[0])) for f, c, v, t, *x in runs]
    report(run_all(paths))
