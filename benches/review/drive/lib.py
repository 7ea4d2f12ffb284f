# ----------------------------------------------------------------------------
# lib.py: cell variants, deck head and ngspice runner for the review
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

HERE     = os.path.dirname(os.path.abspath(__file__))
CDL_DIR  = os.path.join(HERE, "..", "..", "..", "views", "cdl")
MODELS   = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
KIT_SPICE = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELLS    = ["utd_dbuf_cv_1", "utd_dbuf_tw_1", "utd_and2_cv_1", "utd_and2_tw_1",
            "utd_ao21_cv_1", "utd_ao21_tw_1", "utd_maj3_cv_1", "utd_maj3_tw_1"]
WORKERS  = int(os.environ.get("REVIEW_WORKERS", "3"))

# Pull-up as N parallel 1.0 um fingers, never one wide device
def cell_library(fingers, pullup_w=1.0):
    os.makedirs(f"{HERE}/cells", exist_ok=True)
    path = f"{HERE}/cells/cells_f{fingers}.cdl"
    out = []
    for cell in CELLS:
        for line in open(f"{CDL_DIR}/{cell}.cdl"):
            if line.startswith("Xpullup "):
                nodes = line.split()[1:5]
                for i in range(fingers):
                    out.append(f"Xpullup_{i} {' '.join(nodes)} sky130_fd_pr__pfet_01v8_hvt w={pullup_w} l=0.15\n")
            else:
                out.append(line)
        out.append("\n")
    open(path, "w").write("".join(out))
    return path

# Kit clock buffer
def kit_cells():
    path = f"{HERE}/cells/kit_cells.spice"
    text = open(KIT_SPICE).read()
    keep = []
    for name in ("sky130_fd_sc_hd__clkbuf_4",):
        m = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
        keep.append(m.group(0))
    os.makedirs(f"{HERE}/cells", exist_ok=True)
    open(path, "w").write("\n\n".join(keep) + "\n")
    return path

def head(title, corner, vdd, temp, fingers, mismatch=False, seed=None):
    lib = f"{corner}_mm" if mismatch else corner
    lines = [f"* {title}",
             f".lib {MODELS} {lib}",
             f".temp {temp}",
             f".param vdd={vdd}"]
    if mismatch:
        lines.append(f".option seed={seed}")
    lines += [f".include {cell_library(fingers)}",
              f".include {kit_cells()}"]
    return "\n".join(lines) + "\n"

def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    open(path, "w").write(text)
    return path

NUMBER = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)

def run_one(path):
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, timeout=7200)
    log = result.stdout + result.stderr
    open(path[:-3] + ".log", "w").write(log)
    figures = {m.group(1).lower(): float(m.group(2)) for m in NUMBER.finditer(log)}
    if re.search(r"error", log, re.I):
        figures["_errors"] = [l for l in log.splitlines() if re.search(r"error", l, re.I)][:5]
    return figures

def run_all(paths):
    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(paths, pool.map(run_one, paths)))
