# ----------------------------------------------------------------------------
# budget_load.py: CPU of one ngspice process that only loads the models
# ----------------------------------------------------------------------------
import resource
import subprocess
from lib import head, write, HERE

for corner, mismatch in (("tt", False), ("sf", True)):
    path = write(f"{HERE}/decks/budget/load_{corner}{'_mm' if mismatch else ''}.sp",
                 head("model load", corner, 1.8, 25, 6, mismatch, 1) +
                 "VPWR vpwr 0 {vdd}\nXd 0 0 z vpwr 0 vpwr 0 utd_dbuf_cv_1\n"
                 ".control\nset num_threads=1\nop\n.endc\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    subprocess.run(["ngspice", "-b", path], capture_output=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{corner}{' mismatch' if mismatch else ''}: {after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime:.1f} s CPU")
