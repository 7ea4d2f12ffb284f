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

from utd.stick import RulesError, StickError, convert
from utd.stick.layout import gap

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stick"
RULES = ROOT / "tech" / "rules.toml"
TWIN  = "cells/utd_dbuf_tw_1/utd_dbuf_tw_1.stick"
ONE   = CASES / "utd_stick_one.stick"
ROW   = CASES / "utd_stick_row.stick"
PLAIN = CASES / "utd_stick_plain.stick"
STACK = CASES / "utd_stick_stack.stick"

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
NFET    = "sky130_fd_pr__nfet_01v8"
PFET    = "sky130_fd_pr__pfet_01v8_hvt"

# Rows of utd_stick_one, counted from the top rail
PAD_ROW, DEVICE_ROW, EMPTY_ROW = 1, 3, 4


def run_stick(stick, output, *settings, rules=RULES, cell=None, seed="0"):
    command = [sys.executable, "-m", "utd.stick", str(stick), "-o", str(output), "--rules", str(rules)]
    for setting in settings:
        command += ["--set", setting]
    if cell:
        command += ["--cell", cell]
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"), PYTHONHASHSEED=seed)
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def make_mag(stick, folder, *settings):
    cell = re.search(r"^cell\s+(\S+)", (ROOT / stick).read_text(), re.M).group(1)
    output = Path(folder) / f"{cell}.mag"
    result = run_stick(stick, output, *settings)
    assert result.returncode == 0, result.stderr
    return output.read_text()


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
    rows = []
    for number in range(line_of(text, rf"{plane}\s*$") + 1, len(lines) + 1):
        if not lines[number - 1].strip():
            break
        rows.append(number)
    return rows


def tokens(text, number):
    return list(re.finditer(r"\S+", text.splitlines()[number - 1]))


def token_column(text, number, index):
    return tokens(text, number)[index].start() + 1


def replace_line(text, number, new):
    lines = text.splitlines()
    lines[number - 1] = new
    return "\n".join(lines) + "\n"


def delete_line(text, number):
    lines = text.splitlines()
    del lines[number - 1]
    return "\n".join(lines) + "\n"


def set_token(text, number, index, char):
    line = text.splitlines()[number - 1]
    token = tokens(text, number)[index]
    return replace_line(text, number, line[:token.start()] + char + line[token.end():])


def drop_last_token(text, number):
    line = text.splitlines()[number - 1]
    return replace_line(text, number, line[:tokens(text, number)[-1].start()].rstrip())


def write_case(folder, text, name="utd_stick_one"):
    path = Path(folder) / f"{name}.stick"
    path.write_text(text)
    return path


def device_place(path, letter):
    """Line and column of a device's first finger in the base grid."""
    text = path.read_text()
    for number in grid_lines(text, "base"):
        for token in tokens(text, number):
            if token.group() == letter:
                return number, token.start() + 1
    raise AssertionError(letter)


# ----------------------------------------------------------------------------
# Editing the rule table
# ----------------------------------------------------------------------------

def rule_names():
    return [match.group(1) for match in re.finditer(r'^"([^"]+)"\s*=', RULES.read_text(), re.M)]


def is_rule(line, name):
    return re.match(rf'"{re.escape(name)}"\s*=', line) is not None


def rules_with(folder, name, value):
    lines = [f'"{name}" = {value}' if is_rule(line, name) else line for line in RULES.read_text().splitlines()]
    assert f'"{name}" = {value}' in lines
    path = Path(folder) / "rules.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def rules_without(folder, name):
    lines = [line for line in RULES.read_text().splitlines() if not is_rule(line, name)]
    assert not [line for line in lines if f'"{name}"' in line]
    path = Path(folder) / "rules.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Width and length limits
# ----------------------------------------------------------------------------

def test_finger_width_below_difftap_1():
    error = failure(STACK, {"narrow": 0.145})
    assert error.message == "finger width 0.145 um of 'N' is below difftap.1 (0.15 um)"
    assert (error.line, error.column) == device_place(STACK, "N")


def test_finger_width_at_difftap_1(tmp_path):
    mag = make_mag(STACK, tmp_path, "narrow=0.15")

    heights = sorted(y1 - y0 for x0, y0, x1, y1 in layer_rects(mag, "scnmos"))
    assert heights == [30, 84, 84]


def test_finger_width_of_two_fingers():
    error = failure(STACK, {"wide": 0.29})
    assert error.message == "finger width 0.145 um of 'W' is below difftap.1 (0.15 um)"
    assert (error.line, error.column) == device_place(STACK, "W")


# a contact needs licon.1 + 2 x licon.5c of diffusion, more than difftap.1
def test_contact_diffusion_below_licon_enclosure():
    error = failure(ONE, {"w": 0.285})
    assert error.message == "diffusion 0.285 um high cannot enclose a contact"
    assert (error.line, error.column) == (device_place(ONE, "N")[0], 1)


def test_contact_diffusion_at_licon_enclosure(tmp_path):
    mag = make_mag(ONE, tmp_path, "w=0.29")

    heights = [y1 - y0 for x0, y0, x1, y1 in layer_rects(mag, "scnmos")]
    assert heights == [58]


def test_length_below_poly_1a():
    error = failure(ONE, {"l": 0.145})
    assert error.message == "length 0.145 um of 'N' is below poly.1a (0.15 um)"
    assert (error.line, error.column) == device_place(ONE, "N")


def test_length_at_poly_1a(tmp_path):
    mag = make_mag(ONE, tmp_path, "l=0.15")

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
    _, layout, text = convert(path, RULES)
    assert layout.width == 11 * 460
    assert "string FIXED_BBOX 0 0 1012 544" in text


def test_twin_fails_with_ten_sites(tmp_path):
    path, number = with_sites(tmp_path, 10)
    error = failure(path)
    assert error.message == "the cell needs 5.005 um, more than 10 sites (4.6 um)"
    assert (error.line, error.column) == (number, 1)


# ----------------------------------------------------------------------------
# Rule table
# ----------------------------------------------------------------------------

def least_li_gap(layout):
    shapes = [shape for shape in layout.final if shape.layer == "li"]
    least = None
    for index, one in enumerate(shapes):
        for other in shapes[index + 1:]:
            if one.net != other.net:
                apart = max(gap(one, other))
                least = apart if least is None else min(least, apart)
    return least


def least_gap(layout, one_layer, other_layer):
    gaps = [max(gap(one, other)) for one in layout.final for other in layout.final
            if one.layer == one_layer and other.layer == other_layer and one is not other and (one.net is None or one.net != other.net)]
    return min(gaps)


def test_raised_li_spacing_moves_columns(tmp_path):
    _, before, text_before = convert(ROOT / TWIN, RULES)
    _, after, text_after = convert(ROOT / TWIN, rules_with(tmp_path, "li.3", 0.18))

    assert least_li_gap(before) == 170
    assert least_li_gap(after) >= 180
    assert after.x != before.x
    assert text_after != text_before


def test_raised_contact_spacing_moves_rows(tmp_path):
    _, before, _ = convert(ROOT / TWIN, RULES)
    _, after, _ = convert(ROOT / TWIN, rules_with(tmp_path, "licon.14", 0.20))

    assert least_gap(before, "licon_p", "diff") == 190
    assert least_gap(after, "licon_p", "diff") >= 200
    assert after.y != before.y


def test_raised_li_spacing_no_longer_fits_the_sites(tmp_path):
    error = failure(ROOT / TWIN, rules=rules_with(tmp_path, "li.3", 0.20))
    assert error.message == "the cell needs 5.16 um, more than 11 sites (5.06 um)"


def test_raised_poly_spacing_no_longer_fits_the_height(tmp_path):
    error = failure(ROOT / TWIN, rules=rules_with(tmp_path, "poly.2", 0.22))
    assert error.message == "this row does not fit in the cell's height (0.005 um short)"


# an end contact is 0.215 um from its gate by licon.11; poly.7 of 0.30 um pushes it to 0.25 um
def test_raised_gate_extension_is_honoured(tmp_path):
    _, before, _ = convert(PLAIN, RULES, {"wide": 0.42})
    _, after, _ = convert(PLAIN, rules_with(tmp_path, "poly.7", 0.30), {"wide": 0.42})
    assert [before.x[1] - before.x[0], before.x[7] - before.x[6]] == [215, 215]
    assert [after.x[1] - after.x[0], after.x[7] - after.x[6]] == [250, 250]


# the poly contact beside the gate then leaves a 10 nm notch in the gate's poly
def test_raised_gate_extension_opens_a_notch(tmp_path):
    error = failure(ROW, rules=rules_with(tmp_path, "poly.7", 0.30))
    assert error.message == "poly has a gap of 0.01 um, narrower than 0.21 um (poly.2)"


@pytest.mark.parametrize("name", rule_names())
def test_missing_rule_fails(tmp_path, name):
    path = rules_without(tmp_path, name)
    with pytest.raises(RulesError) as caught:
        convert(ROOT / TWIN, path)
    assert str(caught.value) == f"{path}: [rules] lacks {name} and has unknown nothing"


def test_missing_rule_writes_nothing(tmp_path):
    output = tmp_path / "utd_dbuf_tw_1.mag"
    result = run_stick(TWIN, output, rules=rules_without(tmp_path, "li.3"))
    assert result.returncode == 1
    assert "li.3" in result.stderr
    assert "Traceback" not in result.stderr
    assert not output.exists()
    assert not output.with_suffix(".mag.part").exists()


# ----------------------------------------------------------------------------
# Garbled sticks
# ----------------------------------------------------------------------------

def garbled_base_character(text):
    number = grid_lines(text, "base")[EMPTY_ROW]
    return (set_token(text, number, 1, "q"), number, token_column(text, number, 1),
            "unknown character 'q' in the base grid")


def garbled_back_character(text):
    number = grid_lines(text, "back")[PAD_ROW]
    return (set_token(text, number, 1, "N"), number, token_column(text, number, 1),
            "unknown character 'N' in the back grid")


def contact_without_li(text):
    above, contact = grid_lines(text, "back")[DEVICE_ROW], grid_lines(text, "base")[DEVICE_ROW]
    return (set_token(text, above, 0, "."), contact, token_column(text, contact, 0),
            "contact 'c' has no li1 above it in the back grid")


def contact_without_diffusion(text):
    number = grid_lines(text, "base")[EMPTY_ROW]
    return (set_token(text, number, 0, "c"), number, token_column(text, number, 0),
            "diffusion contact with no diffusion or device beside it")


def run_without_gate(text):
    number = grid_lines(text, "base")[EMPTY_ROW]
    text = set_token(text, number, 0, "c")
    return set_token(text, number, 1, "n"), number, token_column(text, number, 0), "a diffusion run holds no gate"


def device_without_width(text):
    number = line_of(text, r"device\s+N\s")
    return (replace_line(text, number, "device   N       nfet_01v8       l"), number, 1,
            "expected 'device LETTER KIND WIDTH LENGTH'")


def device_with_unknown_parameter(text):
    number = line_of(text, r"device\s+N\s")
    return (replace_line(text, number, "device   N       nfet_01v8       ww         l"), number, 1,
            "unknown parameter 'ww'")


def unknown_keyword(text):
    number = line_of(text, r"height\s")
    return replace_line(text, number, "hieght   1"), number, 1, "unknown keyword 'hieght'"


def missing_cell(text):
    edited = delete_line(text, line_of(text, r"cell\s"))
    return edited, len(edited.splitlines()), 1, "the header has no 'cell' line"


def height_three(text):
    number = line_of(text, r"height\s")
    return replace_line(text, number, "height   3"), number, 1, "'3' is not an allowed whole number"


def back_grid_short_of_a_row(text):
    rows = grid_lines(text, "back")
    return delete_line(text, rows[EMPTY_ROW]), rows[0], 1, "the base and back grids differ in size"


def back_grid_short_of_a_column(text):
    rows = grid_lines(text, "back")
    for number in rows:
        text = drop_last_token(text, number)
    return text, rows[0], 1, "the base and back grids differ in size"


def ragged_row(text):
    number = grid_lines(text, "base")[EMPTY_ROW]
    return drop_last_token(text, number), number, 1, "row has 2 columns, the first has 3"


GARBLED = [garbled_base_character, garbled_back_character, contact_without_li, contact_without_diffusion, run_without_gate,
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
    """scnmos heights in Magic units, left to right: pull-down, twin, foot, input."""
    return [y1 - y0 for x0, y0, x1, y1 in sorted(layer_rects(mag, "scnmos"))]


def test_default_nfet_widths(tmp_path):
    assert gate_heights(make_mag(TWIN, tmp_path)) == [84, 84, 105, 105]


def test_k_override_widens_foot_and_input(tmp_path):
    assert gate_heights(make_mag(TWIN, tmp_path, "k=1.5")) == [84, 84, 126, 126]


def test_twin_width_override(tmp_path):
    assert gate_heights(make_mag(TWIN, tmp_path, "twin_w=0.5")) == [84, 100, 105, 105]


def test_variant_keeps_source_path(tmp_path):
    output = tmp_path / "utd_dbuf_tw_1_k150.mag"
    result = run_stick(TWIN, output, "k=1.5", cell="utd_dbuf_tw_1_k150")
    assert result.returncode == 0, result.stderr
    assert output.read_text().splitlines()[0] == f"# utd_dbuf_tw_1_k150: written by make mag (python -m utd.stick) from {TWIN}"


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
    make_mag(TWIN, tmp_path)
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
    dynamic = {device["gate"] for device in devices if device["model"] == PFET and device["w"] == 1.0}
    assert len(dynamic) == 1
    foot = [device for device in devices if device["model"] == NFET and device["gate"] == "CLK"]
    assert len(foot) == 1
    between = foot[0]["ends"] - {"VGND"}
    assert len(between) == 1
    names = {dynamic.pop(): "X", between.pop(): "F"}

    # source and drain are one set, since Magic orders them freely
    def signature(device):
        kind = "p" if device["model"] == PFET else "n"
        ends = frozenset(names.get(net, net) for net in device["ends"])
        return kind, device["w"], device["l"], names.get(device["gate"], device["gate"]), ends

    expected = Counter({
        ("p", 1.0, 0.15, "X", frozenset({"Z", "VPWR"})): 6,
        ("p", 0.42, 1.0, "Z", frozenset({"X", "VPWR"})): 1,
        ("p", 0.42, 0.15, "CLK", frozenset({"X", "VPWR"})): 1,
        ("n", 0.42, 0.15, "X", frozenset({"Z", "VGND"})): 1,
        ("n", 0.525, 0.15, "CLK", frozenset({"VGND", "F"})): 1,
        ("n", 0.525, 0.15, "A", frozenset({"X", "F"})): 1,
        ("n", 0.42, 0.15, "X", frozenset({"A", "F"})): 1,
    })
    assert Counter(signature(device) for device in devices) == expected


def test_mag_header_and_end(tmp_path):
    lines = make_mag(TWIN, tmp_path).splitlines()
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


# ----------------------------------------------------------------------------
# Greatest neighbour
# ----------------------------------------------------------------------------

def test_contact_takes_the_wider_neighbour_on_either_side():
    _, layout, _ = convert(STACK, RULES, {"narrow": 0.3, "wide": 1.2})
    row = next(index for index, chars in enumerate(layout.base) if "N" in chars)
    heights = {column: [shape.height for shape in layout.shapes[row, column] if shape.layer == "diff"][0] for column in (2, 4)}
    assert layout.base[row][1:6] == ["W", "c", "N", "c", "W"]
    assert heights == {2: 600, 4: 600}
    narrow = [shape.height for shape in layout.shapes[row, 3] if shape.layer == "diff"]
    assert narrow == [300]


def test_final_check_locates_a_diffusion_wire_outside_the_well():
    _, layout, _ = convert(TWIN, RULES)
    wire = next(shape for shape in layout.final if shape.layer == "diff" and shape.kind == "p" and shape.x1 > shape.x0
                and not any(other is shape for row in layout.shapes.values() for other in row))
    layout.final.append(wire.moved(-3000, -600))
    with pytest.raises(StickError, match="p diffusion outside the n-well's enclosure"):
        layout.check()
