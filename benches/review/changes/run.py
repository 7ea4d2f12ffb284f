"""review2 helper: write a deck, run ngspice -b, return measures."""
import subprocess, re, os, sys
from concurrent.futures import ThreadPoolExecutor

# the deck head is shared with the plan cases
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "plan"))
import deckhead

CORNERS = {**deckhead.CORNERS, **deckhead.MORE_CORNERS}
INCLUDES = ("utd_dbuf_tw_1.cdl", "utd_dbuf_cv_1.cdl", "cells_extra.cdl", "ext_dbuf_tw_1.spice", "ext_dbuf_cv_1.spice")

def deck(name, corner, body, control, temp=None):
    fn = f"decks/{name}_{corner}.sp"
    generator = f"{os.path.basename(sys.argv[0])} through run.py"
    lines = deckhead.head(os.path.basename(fn), f"{name} at {corner}", corner, generator, INCLUDES, temp)
    lines += [f"VDD VPWR 0 {CORNERS[corner][0]}", body, ".control", "set num_threads=1", control, ".endc", ".end", ""]
    os.makedirs("decks", exist_ok=True)
    open(fn, "w").write("\n".join(lines))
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
