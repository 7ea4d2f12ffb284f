"""review2 helper: write a deck, run ngspice -b, return measures."""
import subprocess, re, os, sys
from concurrent.futures import ThreadPoolExecutor
LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": (1.80, 25), "ss": (1.60, 100), "ff": (1.95, -40), "sf": (1.80, 25), "fs": (1.80, 25)}
INC = ".include utd_dbuf_tw_1.cdl\n.include utd_dbuf_cv_1.cdl\n.include cells_extra.cdl\n.include ext_dbuf_tw_1.spice\n.include ext_dbuf_cv_1.spice\n"

def deck(name, corner, body, control, temp=None):
    vdd, t = CORNERS[corner]
    if temp is not None: t = temp
    txt = f"* {name} {corner}\n.lib {LIB} {corner}\n{INC}.param vdd={vdd}\n.temp {t}\n.option method=gear\nVDD VPWR 0 {vdd}\n{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n"
    fn = f"decks/{name}_{corner}.sp"
    os.makedirs("decks", exist_ok=True)
    open(fn, "w").write(txt)
    return fn

def run(fn):
    r = subprocess.run(["ngspice", "-b", fn], capture_output=True, text=True, timeout=3000)
    out = r.stdout + r.stderr
    open(fn.replace(".sp", ".log"), "w").write(out)
    res = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M):
        res[m.group(1).lower()] = float(m.group(2))
    if "failed" in out.lower() and "measure" in out.lower():
        res["_failed"] = [l for l in out.splitlines() if "failed" in l.lower()]
    return res

def runall(fns):
    with ThreadPoolExecutor(8) as ex:
        return dict(zip(fns, ex.map(run, fns)))
