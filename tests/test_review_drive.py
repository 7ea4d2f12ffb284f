# ----------------------------------------------------------------------------
# test_review_drive.py: margin and parsing of the extracted review runs
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("extracted", ROOT / "benches" / "review" / "drive" / "extracted.py")
extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extracted)


@pytest.mark.parametrize("twin, partner", [([1.00, 0.95], [0.88, 0.90]), ([0.95, 1.00], [0.90, 0.88])])
def test_margin_takes_each_least_in_either_order(twin, partner):
    assert extracted.margin_mv(twin, partner) == pytest.approx(70.0)


def test_negative_margin_is_kept():
    assert extracted.margin_mv([0.87], [0.88]) == pytest.approx(-10.0)


@pytest.mark.parametrize("twin, partner", [([1.0, None], [0.9]), ([1.0], [None]), ([], [0.9])])
def test_failed_or_missing_run_gives_no_margin(twin, partner):
    assert extracted.margin_mv(twin, partner) is None


def test_figure_reads_the_last_value():
    assert extracted.figure("th = 8.8e-01\nth = 9.1e-01\n", 0) == pytest.approx(0.91)


@pytest.mark.parametrize("text, code", [
    ("th = 9.1e-01\n", 1),
    ("meas tran th failed!\nth = 9.1e-01\n", 0),
    ("th = nonsense\n", 0),
    ("", 0),
])
def test_figure_refuses_a_failed_or_garbled_run(text, code):
    assert extracted.figure(text, code) is None
