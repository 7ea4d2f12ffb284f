# ----------------------------------------------------------------------------
# test_stick.py: stick converter limits, errors and read-back
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stick"
RULES = ROOT / "tech" / "rules.toml"
TWIN  = "cells/utd_dbuf_tw_1/utd_dbuf_tw_1.stick"

sys.path.insert(0, str(ROOT / "src"))

from utd.stick import StickError, convert  # noqa: E402
from utd.stick.layout import gap  # noqa: E402

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
NFET    = "sky130_fd_pr__nfet_01v8"
PFET    = "sky130_fd_pr__pfet_01v8_hvt"


def run_stick(stick, output, *settings, rules=RULES, seed="0"):
    command = [sys.executable, "-m", "utd.stick", str(stick), "-o", str(output), "--rules", str(rules)]
    for setting in settings:
        command += ["--set", setting]
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"), PYTHONHASHSEED=seed)
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def make_mag(stick, folder, *settings, rules=RULES):
    cell = re.search(r"^cell\s+(\S+)", (ROOT / stick).read_text(), re.M).group(1)
    output = Path(folder) / f"{cell}.mag"
    result = run_stick(stick, output, *settings, rules=rules)
    assert result.returncode == 0, result.stderr
    return output


def failure(path, overrides=None, rules=RULES):
    with pytest.raises(StickError) as caught:
        convert(path, rules, overrides)
    return caught.value


def layer_rects(mag, layer):
    rects, current = [], None
    for line in mag.splitlines():
        if line.startswith("<<"):
            current = line.strip("<> ")
        elif current == layer and line.startswith("rect "):
            rects.append(tuple(int(value) for value in line.split()[1:]))
    return rects


# ----------------------------------------------------------------------------
# Editing stick text
# ----------------------------------------------------------------------------

def line_of(text, pattern):
    """1-based number of the only line matching pattern."""
    found = [number for number, line in enumerate(text.splitlines(), 1) if re.match(pattern, line)]
    assert len(found) == 1, pattern
    return found[0]


def grid_lines(text, plane):
    lines = text.splitlines()
    start = line_of(text, rf"{plane}\s*$")
    rows = []
    for number in range(start + 1, len(lines) + 1):
        if not lines[number - 1].strip():
            break
        rows.append(number)
    return rows


def replace_line(text, number, new):
    lines = text.splitlines()
    lines[number - 1] = new
    return "\n".join(lines) + "\n"


def delete_line(text, number):
    lines = text.splitlines()
    del lines[number - 1]
    return "\n".join(lines) + "\n"


def set_token(text, number, index, char):
    """Text with one grid token changed, and that token's column."""
    line = text.splitlines()[number - 1]
    token = list(re.finditer(r"\S+", line))[index]
    new = line[:token.start()] + char + line[token.end():]
    return replace_line(text, number, new), token.start() + 1


def drop_last_token(line):
    return line[:list(re.finditer(r"\S+", line))[-1].start()].rstrip()


def write_case(folder, text, name="utd_stick_one"):
    path = Path(folder) / f"{name}.stick"
    path.write_text(text)
    return path


def rules_text(edit):
    text = RULES.read_text()
    return "\n".join(edit(line) for line in text.splitlines()) + "\n"


def rule_line(name):
    return re.compile(rf'^"{re.escape(name)}"\s*=')


def rules_with(folder, name, value):
    pattern = rule_line(name)
    text = rules_text(lambda line: f'"{name}" = {value}' if pattern.match(line) else line)
    assert f'"{name}" = {value}' in text
    path = Path(folder) / "rules.toml"
    path.write_text(text)
    return path


def rules_without(folder, name):
    pattern = rule_line(name)
    text = "\n".join(line for line in RULES.read_text().splitlines() if not pattern.match(line)) + "\n"
    assert f'"{name}"' not in text
    path = Path(folder) / "rules.toml"
    path.write_text(text)
    return path


def rule_names():
    return [match.group(1) for match in re.finditer(r'^"([^"]+)"\s*=', RULES.read_text(), re.M)]


# ----------------------------------------------------------------------------
# Width and length limits
# ----------------------------------------------------------------------------

ONE   = CASES / "utd_stick_one.stick"
STACK = CASES / "utd_stick_stack.stick"


def device_place(path, letter):
    """Line and column of a device's first finger in the base grid."""
    text = path.read_text()
    for number in grid_lines(text, "base"):
        for token in re.finditer(r"\S+", text.splitlines()[number - 1]):
            if token.group() == letter:
                return number, token.start() + 1
    raise AssertionError(letter)


def test_finger_width_below_difftap_1():
    error = failure(STACK, {"narrow": 0.145})
    assert (error.line, error.column) == device_place(STACK, "N")
    assert error.message == "finger width 0.145 um of 'N' is below difftap.1 (0.15 um)"


def test_finger_width_at_difftap_1(tmp_path):
    mag = make_mag(STACK, tmp_path, "narrow=0.15").read_text()

    heights = sorted(y1 - y0 for x0, y0, x1, y1 in layer_rects(mag, "scnmos"))
    assert heights == [30, 84, 84]


def test_finger_width_of_two_fingers():
    error = failure(STACK, {"wide": 0.29})
    assert (error.line, error.column) == device_place(STACK, "W")
    assert error.message == "finger width 0.145 um of 'W' is below difftap.1 (0.15 um)"


def test_contact_diffusion_below_licon_enclosure():
    error = failure(ONE, {"w": 0.285})
    base = grid_lines(ONE.read_text(), "base")
    assert (error.line, error.column) == (device_place(ONE, "N")[0], 1)
    assert error.message == "diffusion 0.285 um high cannot enclose a contact"
    assert error.line in base


def test_contact_diffusion_at_licon_enclosure(tmp_path):
    mag = make_mag(ONE, tmp_path, "w=0.29").read_text()

    heights = [y1 - y0 for x0, y0, x1, y1 in layer_rects(mag, "scnmos")]
    assert heights == [58]


def test_length_below_poly_1a():
    error = failure(ONE, {"l": 0.145})
    assert (error.line, error.column) == device_place(ONE, "N")
    assert error.message == "length 0.145 um of 'N' is below poly.1a (0.15 um)"


def test_length_at_poly_1a(tmp_path):
    mag = make_mag(ONE, tmp_path, "l=0.15").read_text()

    widths = [x1 - x0 for x0, y0, x1, y1 in layer_rects(mag, "scnmos")]
    assert widths == [30]


# ----------------------------------------------------------------------------
# Site count
# ----------------------------------------------------------------------------

def with_sites(folder, sites):
    text = (ROOT / TWIN).read_text()
    number = line_of(text, r"sites\s")
    return write_case(folder, replace_line(text, number, f"sites    {sites}"), "utd_dbuf_tw_1"), number


def test_twin_converts_with_eleven_sites(tmp_path):
    path, _ = with_sites(tmp_path, 11)
    stick, layout, text = convert(path, RULES)
    assert layout.width == 11 * 460
    assert "string FIXED_BBOX 0 0 1012 544" in text


def test_twin_fails_with_ten_sites(tmp_path):
    path, number = with_sites(tmp_path, 10)
    error = failure(path)
    assert error.message == "the cell needs 4.765 um, more than 10 sites (4.6 um)"
    assert (error.line, error.column) == (number, 1)


# ----------------------------------------------------------------------------
# Rule table
# ----------------------------------------------------------------------------

def least_li_gap(layout):
    shapes = [shape for shape in layout.final if shape.layer == "li"]
    least = None
    for index, one in enumerate(shapes):
        for other in shapes[index + 1:]:
            if one.net == other.net:
                continue
            apart = max(gap(one, other))
            least = apart if least is None else min(least, apart)
    return least


def test_raised_li_spacing_moves_geometry(tmp_path):
    _, before, text_before = convert(ROOT / TWIN, RULES)
    _, after, text_after = convert(ROOT / TWIN, rules_with(tmp_path, "li.3", 0.20))

    assert least_li_gap(before) == 170
    assert least_li_gap(after) >= 200
    assert after.x != before.x
    assert after.y != before.y
    assert text_after != text_before


def test_raised_li_spacing_no_longer_fits(tmp_path):
    error = failure(ROOT / TWIN, rules=rules_with(tmp_path, "li.3", 0.25))
    assert "does not fit in the cell's height" in error.message


def test_raised_gate_extension_is_honoured(tmp_path):
    _, _, before = convert(ROOT / TWIN, RULES)
    try:
        _, _, after = convert(ROOT / TWIN, rules_with(tmp_path, "poly.7", 0.30))
    except StickError:
        return
    assert after != before, "poly.7 raised to 0.30 um left the layout unchanged"


@pytest.mark.parametrize("name", rule_names())
def test_missing_rule_fails(tmp_path, name):
    with pytest.raises((KeyError, StickError)):
        convert(ROOT / TWIN, rules_without(tmp_path, name))


def test_missing_rule_writes_nothing(tmp_path):
    output = tmp_path / "utd_dbuf_tw_1.mag"
    result = run_stick(TWIN, output, rules=rules_without(tmp_path, "li.3"))
    assert result.returncode != 0
    assert "li.3" in result.stderr
    assert not output.exists()
    assert not output.with_suffix(".mag.part").exists()


# ----------------------------------------------------------------------------
# Garbled sticks
# ----------------------------------------------------------------------------

def garbled_base_character(text):
    number = grid_lines(text, "base")[4]
    edited, column = set_token(text, number, 1, "q")
    return edited, number, column, "unknown character 'q' in the base grid"


def garbled_back_character(text):
    number = grid_lines(text, "back")[1]
    edited, column = set_token(text, number, 1, "N")
    return edited, number, column, "unknown character 'N' in the back grid"


def contact_without_li(text):
    number = grid_lines(text, "back")[3]
    edited, column = set_token(text, number, 0, ".")
    return edited, grid_lines(text, "base")[3], column, "contact 'c' has no li1 above it in the back grid"


def contact_without_diffusion(text):
    number = grid_lines(text, "base")[4]
    edited, column = set_token(text, number, 0, "c")
    return edited, number, column, "diffusion contact with no diffusion or device beside it"


def device_without_width(text):
    number = line_of(text, r"device\s+N\s")
    edited = replace_line(text, number, "device   N       nfet_01v8       l")
    return edited, number, 1, "expected 'device LETTER KIND WIDTH LENGTH'"


def device_with_unknown_parameter(text):
    number = line_of(text, r"device\s+N\s")
    edited = replace_line(text, number, "device   N       nfet_01v8       ww         l")
    return edited, number, 1, "unknown parameter 'ww'"


def unknown_keyword(text):
    number = line_of(text, r"height\s")
    edited = replace_line(text, number, "hieght   1")
    return edited, number, 1, "unknown keyword 'hieght'"


def missing_cell(text):
    edited = delete_line(text, line_of(text, r"cell\s"))
    return edited, len(edited.splitlines()), 1, "the header has no 'cell' line"


def height_three(text):
    number = line_of(text, r"height\s")
    edited = replace_line(text, number, "height   3")
    return edited, number, 1, "'3' is not an allowed whole number"


def back_grid_short_of_a_row(text):
    rows = grid_lines(text, "back")
    return delete_line(text, rows[-2]), rows[0], 1, "the base and back grids differ in size"


def back_grid_short_of_a_column(text):
    lines = text.splitlines()
    for number in grid_lines(text, "back"):
        lines[number - 1] = drop_last_token(lines[number - 1])
    return "\n".join(lines) + "\n", grid_lines(text, "back")[0], 1, "the base and back grids differ in size"


def ragged_row(text):
    number = grid_lines(text, "base")[4]
    edited = replace_line(text, number, drop_last_token(text.splitlines()[number - 1]))
    return edited, number, 1, "row has 2 columns, the first has 3"


GARBLED = [garbled_base_character, garbled_back_character, contact_without_li, contact_without_diffusion,
           device_without_width, device_with_unknown_parameter, unknown_keyword, missing_cell, height_three,
           back_grid_short_of_a_row, back_grid_short_of_a_column, ragged_row]


@pytest.mark.parametrize("garble", GARBLED, ids=[garble.__name__ for garble in GARBLED])
def test_garbled_stick(tmp_path, garble):
    text, line, column, message = garble(ONE.read_text())
    path = write_case(tmp_path, text)

    # error and place
    error = failure(path)
    assert error.message == message
    assert (error.line, error.column) == (line, column)
    assert str(error) == f"{path}:{line}:{column}: {message}"

    # command
    output = tmp_path / "utd_stick_one.mag"
    result = run_stick(path, output)
    assert result.returncode == 1
    assert result.stderr == f"{error}\n"
    assert not output.exists()


def test_override_naming_no_parameter(tmp_path):
    error = failure(ROOT / TWIN, {"nokit": 1.0})
    assert error.message == "override 'nokit' names no parameter of utd_dbuf_tw_1"
    assert (error.line, error.column) == (1, 1)

    output = tmp_path / "utd_dbuf_tw_1.mag"
    result = run_stick(TWIN, output, "nokit=1")
    assert result.returncode == 1
    assert result.stderr == f"{TWIN}:1:1: override 'nokit' names no parameter of utd_dbuf_tw_1\n"
    assert not output.exists()


# ----------------------------------------------------------------------------
# Overrides
# ----------------------------------------------------------------------------

def gate_heights(mag):
    """scnmos heights in Magic units, left to right: foot, pull-down, twin, input."""
    return [y1 - y0 for x0, y0, x1, y1 in sorted(layer_rects(mag, "scnmos"))]


def test_default_nfet_widths(tmp_path):
    assert gate_heights(make_mag(TWIN, tmp_path).read_text()) == [105, 84, 84, 105]


def test_k_override_widens_foot_and_input(tmp_path):
    assert gate_heights(make_mag(TWIN, tmp_path, "k=1.5").read_text()) == [126, 84, 84, 126]


def test_twin_width_override(tmp_path):
    assert gate_heights(make_mag(TWIN, tmp_path, "twin_w=0.5").read_text()) == [105, 84, 100, 105]


def test_variant_keeps_source_path(tmp_path):
    output = tmp_path / "utd_dbuf_tw_2.mag"
    result = subprocess.run([sys.executable, "-m", "utd.stick", TWIN, "-o", str(output), "--rules", str(RULES),
                             "--cell", "utd_dbuf_tw_2"],
                            cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT / "src")), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert output.read_text().splitlines()[0] == f"# utd_dbuf_tw_2: written by make mag (python -m utd.stick) from {TWIN}"


# ----------------------------------------------------------------------------
# Read back by Magic
# ----------------------------------------------------------------------------

EXTRACT = """\
load utd_dbuf_tw_1
extract all
ext2spice lvs
ext2spice
quit -noprompt
"""


def extracted(spice):
    found = []
    for line in spice.splitlines():
        if line.startswith("X"):
            name, drain, gate, source, body, model, *params = line.split()
            values = dict(param.split("=") for param in params)
            found.append({"gate": gate, "ends": {drain, source}, "body": body, "model": model,
                          "w": float(values["w"]), "l": float(values["l"])})
    return found


def test_magic_reads_back_twin(tmp_path):
    mag = make_mag(TWIN, tmp_path)
    (tmp_path / "script.tcl").write_text(EXTRACT)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "script.tcl"],
                            cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    spice = tmp_path / "utd_dbuf_tw_1.spice"
    assert spice.exists(), result.stdout + result.stderr
    netlist = spice.read_text()
    assert ".subckt utd_dbuf_tw_1 CLK A Z VPWR VGND VPB VNB" in netlist

    # bodies
    devices = extracted(netlist)
    for device in devices:
        assert device["model"] in (NFET, PFET)
        assert device["body"] == ("VPB" if device["model"] == PFET else "VNB")

    # internal nets by role
    pullups = [device for device in devices if device["model"] == PFET and device["w"] == 0.75]
    dynamic = {device["gate"] for device in pullups}
    assert len(dynamic) == 1
    foot = [device for device in devices if device["model"] == NFET and device["gate"] == "CLK"]
    assert len(foot) == 1
    between = foot[0]["ends"] - {"VGND"}
    assert len(between) == 1
    names = {dynamic.pop(): "X", between.pop(): "F"}

    def signature(device):
        kind = "p" if device["model"] == PFET else "n"
        ends = frozenset(names.get(net, net) for net in device["ends"])
        return kind, device["w"], device["l"], names.get(device["gate"], device["gate"]), ends

    expected = Counter({
        ("p", 0.75, 0.15, "X", frozenset({"Z", "VPWR"})): 4,
        ("p", 0.42, 1.0, "Z", frozenset({"X", "VPWR"})): 1,
        ("p", 0.42, 0.15, "CLK", frozenset({"X", "VPWR"})): 1,
        ("n", 0.42, 0.15, "X", frozenset({"Z", "VGND"})): 1,
        ("n", 0.525, 0.15, "CLK", frozenset({"VGND", "F"})): 1,
        ("n", 0.525, 0.15, "A", frozenset({"X", "F"})): 1,
        ("n", 0.42, 0.15, "X", frozenset({"A", "F"})): 1,
    })
    assert Counter(signature(device) for device in devices) == expected


def test_mag_header_and_end(tmp_path):
    lines = make_mag(TWIN, tmp_path).read_text().splitlines()
    assert lines[0] == f"# utd_dbuf_tw_1: written by make mag (python -m utd.stick) from {TWIN}"
    assert lines[1:4] == ["magic", "tech sky130A", "magscale 1 2"]
    assert lines[-1] == "<< end >>"


# ----------------------------------------------------------------------------
# Determinism
# ----------------------------------------------------------------------------

def test_conversion_is_deterministic(tmp_path):
    outputs = []
    for seed in ("1", "2"):
        output = tmp_path / seed / "utd_dbuf_tw_1.mag"
        result = run_stick(TWIN, output, seed=seed)
        assert result.returncode == 0, result.stderr
        outputs.append(output.read_bytes())
    assert outputs[0] == outputs[1]
