# ----------------------------------------------------------------------------
# test_ranges.py: every central stick converts over its sizing range
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from utd.stick import convert

ROOT  = Path(__file__).resolve().parents[1]
RULES = ROOT / "tech" / "rules.toml"
TWINS = ["utd_dbuf_tw_1", "utd_and2_tw_1", "utd_ao21_tw_1", "utd_maj3_tw_1"]

POINTS = [{"W0": 0.42, "k": k, "twin_w": twin} for k in (1.0, 1.125, 1.25, 1.375, 1.5) for twin in (0.42, 0.55, 0.65)]
POINTS += [{"W0": 0.65, "k": 1.0, "twin_w": twin} for twin in (0.42, 0.55, 0.65)]


def stick(cell):
    return ROOT / "cells" / cell / f"{cell}.stick"


@pytest.mark.parametrize("cell", TWINS)
def test_twin_converts_over_its_range(cell):
    for point in POINTS:
        _, layout, _ = convert(stick(cell), RULES, point)
        assert layout.width == layout.stick.sites * 460


@pytest.mark.parametrize("cell", [twin.replace("_tw_", "_cv_") for twin in TWINS])
def test_partner_converts_over_its_range(cell):
    for base in (0.42, 0.65):
        convert(stick(cell), RULES, {"W0": base})
