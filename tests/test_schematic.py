# ----------------------------------------------------------------------------
# test_schematic.py: CDL export of the domino buffers
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
PORTS   = ["CLK", "A", "Z", "VPWR", "VGND", "VPB", "VNB"]
NFET    = "sky130_fd_pr__nfet_01v8"
PFET    = "sky130_fd_pr__pfet_01v8_hvt"
DEVICES = {"utd_dbuf_cv_1": 6, "utd_dbuf_tw_1": 7}


def run_export(cell, output, *settings):
    command = [sys.executable, "-m", "utd.schematic.export", f"cells/{cell}/{cell}.py", "-o", str(output)]
    for setting in settings:
        command += ["--set", setting]
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def export(cell, tmp_path, *settings):
    output = tmp_path / f"{cell}.cdl"
    result = run_export(cell, output, *settings)
    assert result.returncode == 0, result.stderr
    return output.read_text()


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


def test_kit_packages_present():
    import hdl21
    import sky130_hdl21

    assert hdl21.__version__ == "7.0.0"
    assert sky130_hdl21.MosParams


def test_header_ports_and_ends(tmp_path):
    for cell in DEVICES:
        lines = export(cell, tmp_path).splitlines()
        assert lines[0] == (
            f"* {cell}: written by make cdl (python -m utd.schematic.export) from cells/{cell}/{cell}.py"
        )
        assert lines[1] == f".subckt {cell} " + " ".join(PORTS)
        assert lines[-1] == ".ends"
        assert not [line for line in lines if line.lower().startswith((".include", ".lib", ".param"))]
        assert sum(line.lower().startswith(".subckt") for line in lines) == 1


def test_device_count_and_params(tmp_path):
    for cell, count in DEVICES.items():
        found = devices(export(cell, tmp_path))
        assert len(found) == count
        for device in found.values():
            assert device["model"] in (NFET, PFET)
            assert set(device["params"]) == {"w", "l"}
            body = "VPB" if device["model"] == PFET else "VNB"
            assert device["nets"][3] == body


def test_default_sizes(tmp_path):
    cv = devices(export("utd_dbuf_cv_1", tmp_path))
    tw = devices(export("utd_dbuf_tw_1", tmp_path))

    assert cv["Xkeeper"]["params"] == {"w": "0.42", "l": "1.0"}
    assert cv["Xpullup"]["params"] == {"w": "3.0", "l": "0.15"}
    assert cv["Xinput"]["params"]["w"] == "0.42"
    assert tw["Xinput"]["params"]["w"] == "0.525"
    assert tw["Xfoot"]["params"]["w"] == "0.525"
    assert tw["Xtwin"]["params"] == {"w": "0.42", "l": "0.15"}


def test_twin_connection(tmp_path):
    twin = devices(export("utd_dbuf_tw_1", tmp_path))["Xtwin"]
    assert twin["model"] == NFET
    assert twin["nets"] == ("A", "X", "F", "VNB")


def test_k_override_scales_input_and_foot(tmp_path):
    for k in ("1.5", "2"):
        found = devices(export("utd_dbuf_tw_1", tmp_path, f"k={k}"))
        expected = Decimal("0.42") * Decimal(k)
        for name in ("Xinput", "Xfoot"):
            assert Decimal(found[name]["params"]["w"]) == expected
        assert found["Xtwin"]["params"]["w"] == "0.42"


def test_shared_overrides(tmp_path):
    for cell in DEVICES:
        found = devices(export(cell, tmp_path, "keeper_l=0.5", "pullup_w=2.0"))
        assert found["Xkeeper"]["params"]["l"] == "0.5"
        assert found["Xpullup"]["params"]["w"] == "2.0"


def test_unknown_override_fails(tmp_path):
    output = tmp_path / "unknown.cdl"
    result = run_export("utd_dbuf_tw_1", output, "keeper_w=1.0")
    assert result.returncode != 0
    assert "keeper_w" in result.stderr
    assert not output.exists()


def test_cv_rejects_twin_overrides(tmp_path):
    for setting in ("k=1.5", "twin_w=0.55"):
        output = tmp_path / "rejected.cdl"
        result = run_export("utd_dbuf_cv_1", output, setting)
        assert result.returncode != 0
        assert repr(setting.split("=")[0]) in result.stderr
        assert not output.exists()


def test_output_is_deterministic(tmp_path):
    for cell in DEVICES:
        first  = export(cell, tmp_path, "keeper_l=0.5")
        second = export(cell, tmp_path, "keeper_l=0.5")
        assert first == second
