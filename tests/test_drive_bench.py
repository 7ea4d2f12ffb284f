# ----------------------------------------------------------------------------
# test_drive_bench.py: measures of the maj3 drive bench on set waveforms
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
BENCH  = ROOT / "benches" / "drive_maj3_1.sp"
VDD    = 1.8
STARTS = (15, 45, 75, 105)
NAMES  = ("ab", "ac", "bc", "abc")


def control():
    text = BENCH.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run_bench(tmp_path, levels, rise_ns=1.0, node="z"):
    """The bench's measures on a Z that ramps to each level in rise_ns from each evaluate start."""
    points = ["0 0"]
    for start, level in zip(STARTS, levels):
        points += [f"{start}n 0", f"{start + rise_ns}n {level}", f"{start + 14.95}n {level}", f"{start + 15}n 0"]
    deck = "\n".join([
        "* drive bench measures on set waveforms",
        f"VPWR vpwr 0 {VDD}",
        f"VZ {node} 0 PWL({' '.join(points)})",
        ".tran 0.1n 121n",
        control(),
        ".end", "",
    ])
    path = tmp_path / "bench.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"^([zt]_\w+)\s*=\s*([-+0-9.eE]+)", output, re.M)}, output


def test_full_swing_gives_one_and_the_hand_time(tmp_path):
    figures, _ = run_bench(tmp_path, [VDD] * 4)
    assert figures["z_min"] == pytest.approx(1.0)

    # a 1 ns ramp to VDD passes 0.9 VDD after 0.9 ns
    for name in NAMES:
        assert figures[f"t_{name}"] == pytest.approx(0.9, abs=0.01)


@pytest.mark.parametrize("levels", [(0.5, 1.8, 1.8, 1.8), (1.8, 1.8, 1.8, 0.5), (1.2, 0.6, 1.8, 1.0), (1.0, 1.8, 0.6, 1.2)])
def test_least_vector_in_any_place(tmp_path, levels):
    figures, _ = run_bench(tmp_path, levels)
    assert figures["z_min"] == pytest.approx(min(levels) / VDD, rel=1e-4)
    for name, level in zip(NAMES, levels):
        assert figures[f"z_{name}"] == pytest.approx(level / VDD, rel=1e-4)


def test_time_only_past_ninety_percent(tmp_path):
    above, below = 0.9 * VDD * 1.005, 0.9 * VDD * 0.995
    figures, output = run_bench(tmp_path, (above, below, VDD, VDD))

    # 0.9 VDD on a 1 ns ramp to the level
    assert figures["t_ab"] == pytest.approx(0.9 * VDD / above, abs=0.01)
    assert "t_ac" not in figures
    assert figures["z_ac"] == pytest.approx(0.9 * 0.995, rel=1e-4)

    # the only error is the failed measure of AC, which the bench lists in may_fail
    errors = [line for line in output.lower().splitlines() if "error" in line]
    assert errors and all("e_ac" in line for line in errors)


def test_missing_output_node_gives_no_figure(tmp_path):
    figures, output = run_bench(tmp_path, [VDD] * 4, node="zz")
    assert "z_min" not in figures
    assert "error" in output.lower()
