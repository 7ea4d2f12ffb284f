# ------------------------------------------------------------------
# extracted.py  threshold margins and keeper hold, extracted cells
# ------------------------------------------------------------------
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "plan"))
import deckhead

CORNERS = {"tt": (1.8, 25), "ss": (1.6, 100), "ff": (1.95, -40), "sf": (1.8, 25), "fs": (1.8, 25)}

# noisy-input cases: pins in port order, N noisy, H high in evaluate, L low
CASES = {
    "dbuf": ["N"],
    "and2": ["NH", "HN"],
    "ao21": ["NHL", "HNL", "LLN", "HLN", "LHN"],
    "maj3": ["NHL", "NLH", "HNL", "LNH", "HLN", "LHN"],
}


def pins(case, vdd):
    lines, nodes = [], []
    for index, kind in enumerate(case):
        node = f"i{index}"
        nodes.append(node)
        if kind == "N":
            lines.append(f"VN {node} 0 PWL(0 0 5n 0 1005n {vdd})")
        elif kind == "H":
            lines.append(f"V{index} {node} 0 PWL(0 0 3n 0 3.1n {vdd})")
        else:
            lines.append(f"V{index} {node} 0 0")
    return lines, nodes


def threshold_deck(folder, netlist, cell, case, corner):
    vdd = CORNERS[corner][0]
    lines, nodes = pins(case, vdd)
    head = deckhead.head(f"{cell}_{case}_{corner}.sp", f"threshold of {cell}, {case}", corner, "extracted.py", (netlist,))
    body = [f"VDD VPWR 0 {vdd}", f"VCLK CLK 0 PWL(0 0 2n 0 2.1n {vdd})", *lines,
            f"X1 CLK {' '.join(nodes)} Z VPWR 0 VPWR 0 {cell}", "CL Z 0 2f",
            ".control", "set num_threads=1", "tran 0.1n 1010n 0 0.5n",
            f"meas tran th find v(i{case.index('N')}) when v(z)={vdd / 2} rise=1",
            "print th", ".endc", ".end", ""]
    path = f"{folder}/th_{cell}_{case}_{corner}.sp"
    open(path, "w").write("\n".join(head + body))
    return path


def keeper_deck(folder, netlist, cell, inputs):
    vdd = 1.95
    head = deckhead.head(f"keep_{cell}.sp", f"keeper hold of {cell}", "ff", "extracted.py", (netlist,), temp=125)
    nodes = " ".join("0" for _ in range(inputs))
    body = [f"VDD VPWR 0 {vdd}", f"VCLK CLK 0 PWL(0 0 5n 0 5.1n {vdd})",
            f"X1 CLK {nodes} Z VPWR 0 VPWR 0 {cell}", "CL Z 0 2f",
            ".control", "set num_threads=1", "tran 1n 1006n 0 1n",
            "meas tran xmin min v(x1.x) from=6n to=1006n",
            f"let xshare = xmin / {vdd}", "print xshare", ".endc", ".end", ""]
    path = f"{folder}/keep_{cell}.sp"
    open(path, "w").write("\n".join(head + body))
    return path


def figure(text, returncode):
    """The printed th or xshare of one run, or None where the run or a measure failed."""
    found = re.findall(r"^(th|xshare)\s*=\s*([-+0-9.eE]+)", text, re.M)
    if returncode or not found or "failed" in text:
        return None
    return float(found[-1][1])


def least(values):
    return None if not values or None in values else min(values)


def margin_mv(twin, partner):
    """Least twin threshold less least partner threshold, in mV, or None if any run failed."""
    twin_least, partner_least = least(twin), least(partner)
    if twin_least is None or partner_least is None:
        return None
    return 1000 * (twin_least - partner_least)


def run(path):
    result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=os.path.dirname(path),
                            capture_output=True, text=True, timeout=3000)
    text = result.stdout + result.stderr
    open(path[:-3] + ".log", "w").write(text)
    return figure(text, result.returncode)


def main():
    netdir, folder = os.path.abspath(sys.argv[1]), os.path.abspath(sys.argv[2])
    os.makedirs(folder, exist_ok=True)
    jobs = {}
    for function, cases in CASES.items():
        for form in ("cv", "tw"):
            cell = f"utd_{function}_{form}_1"
            netlist = f"{netdir}/{cell}.spice"
            for case in cases:
                for corner in CORNERS:
                    jobs[("th", function, form, case, corner)] = threshold_deck(folder, netlist, cell, case, corner)
            jobs[("keep", function, form)] = keeper_deck(folder, netlist, cell, len(cases[0]))
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "3"))) as pool:
        values = dict(zip(jobs, pool.map(run, jobs.values())))

    # margin of each pair
    for function, cases in CASES.items():
        for corner in CORNERS:
            found = {form: [values[("th", function, form, case, corner)] for case in cases] for form in ("cv", "tw")}
            margin = margin_mv(found["tw"], found["cv"])
            print(f"dcth {function:5s} {corner}  cv {least(found['cv'])}  tw {least(found['tw'])}  "
                  f"margin_mV {margin if margin is None else round(margin, 1)}")
    for function in CASES:
        for form in ("cv", "tw"):
            print(f"keeper {function:5s} {form}  x_min_share {values[('keep', function, form)]}")


if __name__ == "__main__":
    main()
