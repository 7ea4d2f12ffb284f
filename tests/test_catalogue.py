# ----------------------------------------------------------------------------
# test_catalogue.py: catalogue against the drawn cells
# ----------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

from utd.stick import read

ROOT = Path(__file__).resolve().parents[1]
CATALOGUE = tomllib.loads((ROOT / "cells/catalogue.toml").read_text())
DRAWN = sorted(path.name for path in (ROOT / "cells").iterdir() if path.is_dir())


def test_every_cell_of_the_release_is_listed():
    names = {f"utd_{function}_{form}_{drive}" for function, drive in
             [("dbuf", 1), ("and2", 1), ("ao21", 1), ("maj3", 1), ("and3", 1), ("or2", 1), ("and4", 1), ("dbuf", 2)]
             for form in ("cv", "tw")}
    assert set(CATALOGUE) == names


def test_partners_share_height_and_function():
    for name, entry in CATALOGUE.items():
        if name.split("_")[2] == "tw":
            partner = CATALOGUE[entry["partner"]]
            assert entry["partner"] == name.replace("_tw_", "_cv_")
            assert (partner["height"], partner["function"]) == (entry["height"], entry["function"])
        else:
            assert entry["partner"] == ""


def test_inputs_are_the_function_names():
    for name, entry in CATALOGUE.items():
        assert sorted(entry["inputs"]) == sorted(set(re.findall(r"[A-D]\d?", entry["function"])))


def test_drawn_cells_agree_with_the_catalogue():
    assert DRAWN
    for name in DRAWN:
        entry = CATALOGUE[name]
        stick = read(ROOT / "cells" / name / f"{name}.stick")
        assert stick.height == entry["height"]
        assert stick.ports() == ["CLK", *entry["inputs"], "Z", "VPWR", "VGND", "VPB", "VNB"]
        source = (ROOT / "cells" / name / f"{name}.py").read_text()
        for port in ["CLK", *entry["inputs"], "Z"]:
            assert re.search(rf"^\s+{port}\s+= h\.(Input|Output)\(\)", source, re.M)


def test_twin_cells_with_several_inputs_need_them_low_in_precharge():
    for name, entry in CATALOGUE.items():
        wanted = "low" if "_tw_" in name and len(entry["inputs"]) > 1 else "any"
        assert entry["precharge_inputs"] == wanted, name
