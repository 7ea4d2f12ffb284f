# ----------------------------------------------------------------------------
# test_schematic.py: CDL export of the domino cells
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from decimal import Decimal
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parents[1]
CATALOGUE = tomllib.loads((ROOT / "cells/catalogue.toml").read_text())
SUPPLIES  = ["Z", "VPWR", "VGND", "VPB", "VNB"]
NFET      = "sky130_fd_pr__nfet_01v8"
PFET      = "sky130_fd_pr__pfet_01v8_hvt"
DEVICES   = {
    "utd_dbuf_cv_1": 6,  "utd_dbuf_tw_1": 7,
    "utd_and2_cv_1": 7,  "utd_and2_tw_1": 9,
    "utd_ao21_cv_1": 8,  "utd_ao21_tw_1": 12,
    "utd_maj3_cv_1": 11, "utd_maj3_tw_1": 19,
}
TWINS     = [cell for cell in DEVICES if "_tw_" in cell]
PARTNERS  = [cell for cell in DEVICES if "_cv_" in cell]
BRANCHES  = {"dbuf": 1, "and2": 1, "ao21": 2, "maj3": 3}

# pull-down input devices of each cell: name drain gate source
STACKS = {
    "utd_dbuf_cv_1": "input X A F",
    "utd_dbuf_tw_1": "input X A F",
    "utd_and2_cv_1": "input_a X A N1, input_b N1 B F",
    "utd_and2_tw_1": "input_a X A N1, input_b N1 B F",
    "utd_ao21_cv_1": "input_a1 X A1 N1, input_a2 N1 A2 F,  input_b1 X B1 F",
    "utd_ao21_tw_1": "input_a1 X A1 N1, input_a2 N1 A2 F1, input_b1 X B1 F2",
    "utd_maj3_cv_1": "input_a1 X A N1, input_b1 N1 B F,  input_b2 X B N2, input_c2 N2 C F,"
                     " input_c3 X C N3, input_a3 N3 A F",
    "utd_maj3_tw_1": "input_a1 X A N1, input_b1 N1 B F1, input_b2 X B N2, input_c2 N2 C F2,"
                     " input_c3 X C N3, input_a3 N3 A F3",
}

# every setting a cell takes, away from its default, on the 5 nm grid once scaled
SETTINGS = {"W0": "0.5", "k": "1.5", "twin_w": "0.55", "keeper_l": "0.5", "pullup_w": "2.0"}


def run_export(cell, output, *settings):
    command = [sys.executable, "-m", "utd.schematic.export", f"cells/{cell}/{cell}.py", "-o", str(output)]
    for setting in settings:
        command += ["--set", setting]
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def run_exports(jobs):
    """run_export over (cell, output, settings) jobs, side by side."""
    with ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        return list(pool.map(lambda job: run_export(job[0], job[1], *job[2]), jobs))


def export(cell, tmp_path, *settings):
    output = tmp_path / f"{cell}.cdl"
    result = run_export(cell, output, *settings)
    assert result.returncode == 0, result.stderr
    return output.read_text()


def export_all(cells, folder, *settings):
    outputs = [folder / f"{cell}.cdl" for cell in cells]
    results = run_exports([(cell, output, settings) for cell, output in zip(cells, outputs)])
    for cell, result in zip(cells, results):
        assert result.returncode == 0, f"{cell}: {result.stderr}"
    return {cell: output.read_text() for cell, output in zip(cells, outputs)}


def refused(cell, folder, *settings):
    output = folder / "refused.cdl"
    result = run_export(cell, output, *settings)
    assert result.returncode != 0
    assert not output.exists()
    return result.stderr


def devices(netlist):
    found = {}
    for line in netlist.splitlines():
        if line.startswith("X"):
            name, drain, gate, source, body, model, *params = line.split()
            found[name] = {
                "nets":   (drain, gate, source, body),
                "model":  model,
                "params": dict(param.split("=") for param in params),
            }
    return found


def stack(cell):
    return {"X" + name: tuple(nets) for name, *nets in (entry.split() for entry in STACKS[cell].split(","))}


def feet(found):
    return {name: device for name, device in found.items() if name.startswith("Xfoot")}


def foot_names(cell):
    branches = BRANCHES[cell.split("_")[1]]
    if cell in PARTNERS or branches == 1:
        return ["Xfoot"]
    return [f"Xfoot{branch}" for branch in range(1, branches + 1)]


def sizes(cell, W0="0.42", k="1.25", twin_w="0.42", keeper_l="1.0", pullup_w="6.0"):
    """Expected W and L of every device of a cell."""
    width = Decimal(W0) * (Decimal(k) if cell in TWINS else 1)
    fixed = {
        "Xprecharge": ("0.42", "0.15"), "Xkeeper": ("0.42", keeper_l),
        "Xpullup": (pullup_w, "0.15"), "Xpulldown": ("0.42", "0.15"),
    }
    expected = {name: tuple(map(Decimal, size)) for name, size in fixed.items()}
    for name in [*stack(cell), *foot_names(cell)]:
        expected[name] = (width, Decimal("0.15"))
    if cell in TWINS:
        for name in stack(cell):
            expected[name.replace("input", "twin")] = (Decimal(twin_w), Decimal("0.15"))
    return expected


def measured(found):
    return {name: (Decimal(d["params"]["w"]), Decimal(d["params"]["l"])) for name, d in found.items()}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    return export_all(list(DEVICES), tmp_path_factory.mktemp("defaults"))


@pytest.fixture(scope="module")
def parsed(netlists):
    return {cell: devices(netlist) for cell, netlist in netlists.items()}


def test_kit_packages_present():
    import hdl21
    import sky130_hdl21

    assert hdl21.__version__ == "7.0.0"
    assert sky130_hdl21.MosParams


def test_header_ports_and_ends(netlists):
    for cell, netlist in netlists.items():
        lines = netlist.splitlines()
        ports = ["CLK", *CATALOGUE[cell]["inputs"], *SUPPLIES]
        assert lines[0] == (
            f"* {cell}: written by make cdl (python -m utd.schematic.export) from cells/{cell}/{cell}.py"
        )
        assert lines[1] == f".subckt {cell} " + " ".join(ports)
        assert lines[-1] == ".ends"
        assert not [line for line in lines if line.lower().startswith((".include", ".lib", ".param"))]
        assert sum(line.lower().startswith(".subckt") for line in lines) == 1


def test_device_count_and_params(parsed):
    for cell, count in DEVICES.items():
        found = parsed[cell]
        assert len(found) == count, cell
        for device in found.values():
            assert device["model"] in (NFET, PFET)
            assert set(device["params"]) == {"w", "l"}
            body = "VPB" if device["model"] == PFET else "VNB"
            assert device["nets"][3] == body


def test_output_stage(parsed):
    for cell, found in parsed.items():
        nets = {name: found[name]["nets"][:3] for name in ("Xprecharge", "Xkeeper", "Xpullup", "Xpulldown")}
        assert nets == {
            "Xprecharge": ("X", "CLK", "VPWR"), "Xkeeper": ("X", "Z", "VPWR"),
            "Xpullup":    ("Z", "X", "VPWR"),   "Xpulldown": ("Z", "X", "VGND"),
        }, cell
        assert [found[name]["model"] for name in nets] == [PFET, PFET, PFET, NFET]


def test_pull_down_networks(parsed):
    for cell, found in parsed.items():
        inputs = {name: d["nets"][:3] for name, d in found.items() if name.startswith("Xinput")}
        assert inputs == stack(cell), cell
        assert {found[name]["model"] for name in inputs} == {NFET}


def test_default_sizes(parsed):
    cv = parsed["utd_dbuf_cv_1"]
    tw = parsed["utd_dbuf_tw_1"]

    assert cv["Xkeeper"]["params"] == {"w": "0.42", "l": "1.0"}
    assert cv["Xpullup"]["params"] == {"w": "6.0", "l": "0.15"}
    assert cv["Xinput"]["params"]["w"] == "0.42"
    assert tw["Xinput"]["params"]["w"] == "0.525"
    assert tw["Xfoot"]["params"]["w"] == "0.525"
    assert tw["Xtwin"]["params"] == {"w": "0.42", "l": "0.15"}

    for cell, found in parsed.items():
        assert measured(found) == sizes(cell), cell


def test_twin_connection(parsed):
    twin = parsed["utd_dbuf_tw_1"]["Xtwin"]
    assert twin["model"] == NFET
    assert twin["nets"] == ("A", "X", "F", "VNB")


def test_every_input_device_has_its_twin(parsed):
    for cell in TWINS:
        found = parsed[cell]
        twins = {name: d["nets"][:3] for name, d in found.items() if name.startswith("Xtwin")}
        expected = {name.replace("input", "twin"): (gate, "X", source)
                    for name, (drain, gate, source) in stack(cell).items()}
        assert twins == expected, cell
        # no two twins share a source node
        assert len({source for _, _, source in twins.values()}) == len(twins), cell
    for cell in PARTNERS:
        assert not [name for name in parsed[cell] if name.startswith("Xtwin")], cell


def test_feet(parsed):
    for cell, found in parsed.items():
        branches = BRANCHES[cell.split("_")[1]]
        footed = feet(found)
        assert list(footed) == foot_names(cell), cell
        assert all(d["nets"][1:3] == ("CLK", "VGND") and d["model"] == NFET for d in footed.values())
        drains = [d["nets"][0] for d in footed.values()]
        inputs = [d["nets"] for name, d in found.items() if name.startswith("Xinput")]
        inner = {drain for drain, *_ in inputs}
        ends = [source for _, _, source, _ in inputs]
        assert {source for source in ends if source not in inner} == set(drains), cell
        if cell in TWINS:
            # one foot per branch, each under exactly one branch
            assert len(set(drains)) == branches, cell
            assert all(ends.count(drain) == 1 for drain in drains), cell
        else:
            # one foot shared by every branch
            assert drains == ["F"] and ends.count("F") == branches, cell


def test_k_override_scales_input_and_foot(tmp_path):
    for k in ("1.5", "2"):
        found = devices(export("utd_dbuf_tw_1", tmp_path, f"k={k}"))
        expected = Decimal("0.42") * Decimal(k)
        for name in ("Xinput", "Xfoot"):
            assert Decimal(found[name]["params"]["w"]) == expected
        assert found["Xtwin"]["params"]["w"] == "0.42"


def test_shared_overrides(tmp_path):
    netlists = export_all(list(DEVICES), tmp_path, "keeper_l=0.5", "pullup_w=2.0")
    for cell, netlist in netlists.items():
        found = devices(netlist)
        assert found["Xkeeper"]["params"]["l"] == "0.5"
        assert found["Xpullup"]["params"]["w"] == "2.0"


def test_every_override_on_the_command_line(tmp_path):
    for form, cells in (("cv", PARTNERS), ("tw", TWINS)):
        names = [name for name in SETTINGS if form == "tw" or name not in ("k", "twin_w")]
        settings = [f"{name}={SETTINGS[name]}" for name in names]
        for cell, netlist in export_all(cells, tmp_path, *settings).items():
            header = [f"{name}={Decimal(SETTINGS[name]).normalize():f}" for name in sorted(names)]
            assert netlist.splitlines()[1] == "* set " + " ".join(header)
            assert measured(devices(netlist)) == sizes(cell, **{name: SETTINGS[name] for name in names})


def test_every_override_as_a_keyword():
    from utd.schematic.export import export as export_cell

    for cell in DEVICES:
        names = [name for name in SETTINGS if cell in TWINS or name not in ("k", "twin_w")]
        overrides = {name: float(SETTINGS[name]) for name in names}
        netlist = export_cell(ROOT / "cells" / cell / f"{cell}.py", overrides)
        assert measured(devices(netlist)) == sizes(cell, **{name: SETTINGS[name] for name in names})


def test_stack_width_limit(tmp_path):
    # a size below one 5 nm grid step draws nothing and is refused
    found = devices(export("utd_and2_cv_1", tmp_path, "W0=0.005"))
    assert found["Xinput_a"]["params"]["w"] == "0.005"
    assert "is not positive" in refused("utd_and2_cv_1", tmp_path, "W0=0.0049")
    assert "is not positive" in refused("utd_and2_tw_1", tmp_path, "W0=0.0049", "k=1")


def test_garbled_overrides_fail(tmp_path):
    jobs = [("utd_ao21_tw_1", tmp_path / f"garbled{n}.cdl", [setting])
            for n, setting in enumerate(("W0=abc", "W0=nan", "k=", "W0"))]
    for (_, output, [setting]), result in zip(jobs, run_exports(jobs)):
        assert result.returncode != 0, setting
        assert setting in result.stderr
        assert not output.exists()


def test_unknown_override_fails(tmp_path):
    assert "keeper_w" in refused("utd_dbuf_tw_1", tmp_path, "keeper_w=1.0")


def test_cv_rejects_twin_overrides(tmp_path):
    jobs = [(cell, tmp_path / f"{cell}_{setting[0]}.cdl", [setting])
            for cell in PARTNERS for setting in ("k=1.5", "twin_w=0.55")]
    for (cell, output, [setting]), result in zip(jobs, run_exports(jobs)):
        assert result.returncode != 0, (cell, setting)
        assert repr(setting.split("=")[0]) in result.stderr
        assert not output.exists()


def test_output_is_deterministic(netlists, tmp_path):
    assert export_all(list(DEVICES), tmp_path) == netlists
