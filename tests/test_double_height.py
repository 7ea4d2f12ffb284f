# ----------------------------------------------------------------------------
# test_double_height.py: double-height template through Magic
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/double/dbl_test.stick"
MAGICRC = str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc")
TAP_RULES = {"nwell.4", "LU.2", "LU.3"}


def convert(folder):
    target = folder / "dbl_test.mag"
    done = subprocess.run([sys.executable, "-m", "utd.stick", str(CASE), "-o", str(target), "--rules", str(ROOT / "tech/rules.toml")],
                          cwd=ROOT, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT / "src")})
    assert done.returncode == 0, done.stderr
    return target.read_text()


def test_outline_site_and_wells(tmp_path):
    text = convert(tmp_path)
    assert "string FIXED_BBOX 0 0 1012 1088" in text
    assert "string LEFsite utd_dbl" in text
    wells = re.search(r"<< nwell >>\nrect (.*)\n", text)[1].split()
    assert [int(value) for value in wells[1::2]] == [261, 827]
    assert text.count("rlabel metal1") == 3


def test_magic_extracts_both_halves_with_only_tap_faults(tmp_path):
    convert(tmp_path)
    script = tmp_path / "check.tcl"
    script.write_text("drc style drc(full)\nload dbl_test\nselect top cell\ndrc check\ndrc catchup\n"
                      "puts \"RULES [drc listall why]\"\nextract all\next2spice lvs\next2spice\nquit -noprompt\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(script)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    found = re.search(r"^RULES (.*)$", done.stdout, re.M)
    assert found, done.stdout[-2000:]
    rules = set(re.findall(r"\(([\w.+ ]+)\)\}", found[1]))
    assert rules and rules <= TAP_RULES, rules
    devices = [line for line in (tmp_path / "dbl_test.spice").read_text().splitlines() if line.startswith("X")]
    assert len(devices) == 20
    assert sum("pfet_01v8_hvt" in line for line in devices) == 12
