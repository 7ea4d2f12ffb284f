# ----------------------------------------------------------------------------
# budget_dcth.py: CPU cost of one threshold deck as section 8 describes it
# ----------------------------------------------------------------------------
# One cell per deck: .dc sweep of the noisy input in 1 mV steps with CLK high
# and X set high, then two confirmation transients after a real precharge.
import resource
import subprocess
import sys
from lib import head, write, HERE

def deck(cell, pins, corner, vdd, temp):
    name = f"budget_dcth_{cell}_{corner}"
    lines = [head(name, corner, vdd, temp, 6),
             "VPWR vpwr 0 {vdd}", "VCLK clk 0 {vdd}", "VHI hi 0 {vdd}", "VN noisy 0 0",
             f"Xd clk {pins} z vpwr 0 vpwr 0 {cell}", "Cz z 0 2f",
             ".nodeset v(xd.x)={vdd} v(z)=0"]
    control = [".control", "set num_threads=1",
               f"dc VN 0 {vdd} 0.001",
               f"meas dc th find v(noisy) when v(z)={vdd / 2} rise=1",
               "let below = th - 0.01", "let above = th + 0.01",
               "alter VCLK pwl = [ 0 0 2n 0 2.1n " + str(vdd) + " ]",
               "alter VHI pwl = [ 0 0 2.5n 0 2.6n " + str(vdd) + " ]",
               "alter VN dc = $&below", "tran 10p 20n", "meas tran xlow find v(xd.x) at=20n",
               "alter VN dc = $&above", "tran 10p 20n", "meas tran xhigh find v(xd.x) at=20n",
               ".endc", ".end"]
    return write(f"{HERE}/decks/budget/{name}.sp", "\n".join(lines + control) + "\n")

if __name__ == "__main__":
    path = deck("utd_maj3_tw_1", "noisy 0 hi", "tt", 1.8, 25)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True).stdout
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    open(path[:-3] + ".log", "w").write(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print([l for l in log.splitlines() if l.split("=")[0].strip() in ("th", "xlow", "xhigh")])
    print(f"CPU per threshold deck: {cpu:.1f} s")
