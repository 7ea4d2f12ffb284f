# ----------------------------------------------------------------------------
# test_reach.py: finger heights, contact enclosure and rail crossing
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from utd.stick import RulesError, StickError, convert
from utd.stick.layout import Shape, load_rules, spacing

ROOT      = Path(__file__).resolve().parents[1]
RULES     = ROOT / "tech" / "rules.toml"
ROW       = ROOT / "tests" / "cases" / "stick" / "utd_stick_row.stick"
PLAIN     = ROOT / "tests" / "cases" / "stick" / "utd_stick_plain.stick"
CROSS     = ROOT / "tests" / "cases" / "double" / "dbl_cross.stick"
NOTCH     = ROOT / "tests" / "cases" / "stick" / "utd_stick_notch.stick"
EXTENSION = ROOT / "tests" / "cases" / "stick" / "utd_stick_extension.stick"
MAGICRC   = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def base_line(path, index):
    """1-based line number of the base grid's row index."""
    lines = path.read_text().splitlines()
    start = lines.index("base") + 1
    return start + 1 + index


def edited(folder, path, index, row):
    """A copy of a stick whose base row index is replaced."""
    lines = path.read_text().splitlines()
    lines[base_line(path, index) - 1] = row
    copy = Path(folder) / path.name
    copy.write_text("\n".join(lines) + "\n")
    return copy


def finger_heights(path, overrides):
    _, layout, text = convert(path, RULES, overrides)
    heights = {}
    for kind in ("scnmos", "scpmoshvt"):
        block = re.search(rf"<< {kind} >>\n((?:rect .*\n)+)", text)[1]
        heights[kind] = sorted({int(line.split()[4]) - int(line.split()[2]) for line in block.splitlines()})
    return heights


# ----------------------------------------------------------------------------
# Finger heights with one row of poly contacts
# ----------------------------------------------------------------------------

def test_row_reaches_the_largest_fingers():
    assert finger_heights(ROW, {"wn": 0.655, "wp": 1.0}) == {"scnmos": [131], "scpmoshvt": [200]}


@pytest.mark.parametrize("overrides", [{"wn": 0.655, "wp": 1.005}, {"wn": 0.66, "wp": 1.0}], ids=["p", "n"])
def test_one_grid_step_past_the_largest_finger(overrides):
    with pytest.raises(StickError) as caught:
        convert(ROW, RULES, overrides)
    assert caught.value.message == "this row does not fit in the cell's height (0.005 um short)"
    assert (caught.value.line, caught.value.column) == (base_line(ROW, 2), 1)


# ----------------------------------------------------------------------------
# li1 enclosure of diffusion contacts
# ----------------------------------------------------------------------------

def contact_li(layout, row, column):
    x = layout.x[column]
    return next(shape for shape in layout.shapes[row, column] if shape.layer == "li"), x


def test_signal_contact_is_enclosed_at_its_sides():
    _, layout, _ = convert(ROW, RULES)
    rules = layout.rules
    li, _ = contact_li(layout, 2, 2)
    cuts = [shape for shape in layout.shapes[2, 2] if shape.layer == "licon_d"]
    assert li.x1 - li.x0 == rules["licon.1"] + 2 * rules["li.5"]
    assert (li.y0, li.y1) == (min(cut.y0 for cut in cuts), max(cut.y1 for cut in cuts))


def test_rail_contact_is_enclosed_at_its_ends():
    _, layout, _ = convert(ROW, RULES)
    rules = layout.rules
    li, _ = contact_li(layout, 2, 0)
    cuts = [shape for shape in layout.shapes[2, 0] if shape.layer == "licon_d"]
    assert li.x1 - li.x0 == rules["licon.1"]
    assert li.y0 == min(cut.y0 for cut in cuts) - rules["li.5"]
    assert li.y1 == max(cut.y1 for cut in cuts) + rules["li.5"]


# ----------------------------------------------------------------------------
# Plain diffusion takes its nearest finger's height
# ----------------------------------------------------------------------------

def test_plain_diffusion_follows_the_nearest_finger():
    _, layout, _ = convert(PLAIN, RULES)
    row = next(index for index, chars in enumerate(layout.base) if "S" in chars)
    heights = [next(shape.height for shape in layout.shapes[row, column] if shape.layer == "diff") for column in range(8)]
    assert layout.base[row] == ["c", "S", "n", "n", "n", "n", "T", "c"]
    assert heights == [420, 420, 420, 420, 650, 650, 650, 650]


# ----------------------------------------------------------------------------
# Poly across the middle rail
# ----------------------------------------------------------------------------

def test_poly_crosses_the_middle_rail(tmp_path):
    _, _, text = convert(CROSS, RULES)
    (tmp_path / "dbl_cross.mag").write_text(text)
    (tmp_path / "extract.tcl").write_text("load dbl_cross\nextract all\next2spice lvs\next2spice\nquit -noprompt\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    spice = tmp_path / "dbl_cross.spice"
    assert spice.exists(), done.stdout[-2000:]
    devices = Counter()
    for line in spice.read_text().splitlines():
        if line.startswith("X"):
            _, drain, gate, source, _, model, *_ = line.split()
            devices[model.split("__")[1], gate, frozenset({drain, source})] += 1
    assert devices == Counter({("nfet_01v8", "A", frozenset({"Y", "VGND"})): 1, ("pfet_01v8_hvt", "A", frozenset({"Y", "VPWR"})): 1,
                               ("nfet_01v8", "A", frozenset({"Z", "VGND"})): 1, ("pfet_01v8_hvt", "A", frozenset({"Z", "VPWR"})): 1})


def test_outer_rail_takes_no_poly(tmp_path):
    path = edited(tmp_path, ROW, 0, "g  .  .")
    with pytest.raises(StickError) as caught:
        convert(path, RULES)
    assert caught.value.message == "nothing is drawn in the base grid on an outer rail row"
    assert (caught.value.line, caught.value.column) == (base_line(ROW, 0), 1)


def test_middle_rail_takes_only_poly(tmp_path):
    middle = 8
    assert CROSS.read_text().splitlines()[base_line(CROSS, middle) - 1] == ".  g  ."
    path = edited(tmp_path, CROSS, middle, ".  g  c")
    with pytest.raises(StickError) as caught:
        convert(path, RULES)
    assert caught.value.message == "the middle rail takes only poly ('g')"
    assert (caught.value.line, caught.value.column) == (base_line(CROSS, middle), 7)


# ----------------------------------------------------------------------------
# End caps and the final check
# ----------------------------------------------------------------------------

def test_end_cap_is_exempt_only_beside_its_own_gate():
    rules = load_rules(RULES)
    run, other = ("diff", 0), ("diff", 1)
    cap = Shape("poly", 0, 150, 0, 150, net=("poly", 0, 0), gates=((run, 650),))
    assert spacing(rules, cap, Shape("diff", 0, 10, 0, 10, net=run, kind="n", height=650)) is None
    assert spacing(rules, cap, Shape("diff", 0, 10, 0, 10, net=run, kind="n", height=655)) == rules["poly.4"]
    assert spacing(rules, cap, Shape("diff", 0, 10, 0, 10, net=other, kind="n", height=650)) == rules["poly.4"]


def test_final_check_names_the_rule():
    _, layout, _ = convert(ROW, RULES)
    li, x = contact_li(layout, 2, 2)
    placed = li.moved(x, layout.y[2])
    layout.final.append(Shape("li", placed.x1 + 100, placed.x1 + 270, placed.y0, placed.y1, net=("li", -1, -1), where=(2, 2)))
    with pytest.raises(StickError) as caught:
        layout.check()
    assert caught.value.message == "li and li lie 0.1 um apart, closer than 0.17 um (li.3)"


def test_gap_within_one_net_is_refused():
    with pytest.raises(StickError) as caught:
        convert(NOTCH, RULES)
    assert caught.value.message == "poly has a gap of 0.19 um, narrower than 0.21 um (poly.2)"
    assert (caught.value.line, caught.value.column) == (base_line(NOTCH, 4), 4)


# the run narrows from T's 0.65 um to G's 0.525 um left of column 3
def test_narrowing_is_held_poly_7_from_the_wider_gate():
    _, layout, _ = convert(EXTENSION, RULES)
    assert layout.base[4] == ["c", "G", "c", "n", "n", "T", "c"]
    assert layout.x[5] - 75 - layout.x[3] == 250


def test_narrowing_past_poly_7_converts():
    _, layout, _ = convert(EXTENSION, RULES, {"t": 0.525})
    assert len({shape.height for shape in layout.final if shape.layer == "diff"}) == 1


# ----------------------------------------------------------------------------
# npc band
# ----------------------------------------------------------------------------

def licon(x, y, where):
    return Shape("licon_p", x - 85, x + 85, y - 85, y + 85, where=where)


def with_licons(layout, *cuts):
    layout.final = [shape for shape in layout.final if shape.layer != "licon_p"] + list(cuts)
    return layout


def test_npc_band_follows_the_p_rows():
    assert convert(ROW, RULES)[1].npc_bands() == [(975, 1455)]
    assert convert(PLAIN, RULES)[1].npc_bands() == [(975, 2485)]
    assert convert(CROSS, RULES)[1].npc_bands() == [(975, 1455), (3985, 4465)]


def test_npc_band_is_a_mask_hint():
    _, _, text = convert(ROW, RULES)
    assert "string MASKHINTS_NPC 0 195 276 291\n" in text


@pytest.mark.parametrize("gap, fails", [(265, True), (270, False)])
def test_npc_beside_the_band(gap, fails):
    _, layout, _ = convert(ROW, RULES)
    with_licons(layout, licon(1000, 1455 + gap + 100 + 85, (4, 0)))
    if fails:
        with pytest.raises(StickError) as caught:
            layout.check_npc_band()
        assert caught.value.message == "the npc of this poly contact lies 0.265 um from the npc band, closer than npc.2 (0.27 um)"
    else:
        layout.check_npc_band()


@pytest.mark.parametrize("order", ["reaching first", "reaching last"])
def test_bridged_npc_must_reach_the_band(order):
    _, layout, _ = convert(ROW, RULES)
    reaching, above = licon(500, 1400, (4, 0)), licon(800, 1455 + 300 + 185, (4, 2))
    with_licons(layout, *([reaching, above] if order == "reaching first" else [above, reaching]))
    with pytest.raises(StickError) as caught:
        layout.check_npc_band()
    assert caught.value.message == "the npc of this poly contact lies 0.3 um from the npc band and is bridged to npc that reaches it, so it must reach the band itself"


def test_npc_apart_from_bridged_npc_passes():
    _, layout, _ = convert(ROW, RULES)
    with_licons(layout, licon(500, 1400, (4, 0)), licon(500 + 370 + 270, 1455 + 300 + 185, (4, 2)))
    layout.check_npc_band()


@pytest.mark.parametrize("centre, placed", [(1455 + 100 + 85 + 200, 1455 + 270 + 100 + 85), (975 - 100 - 85 - 200, 975 - 100 - 85),
                                            (1200, 1200), (1455 + 270 + 185, 1455 + 270 + 185)],
                         ids=["above", "below", "inside", "clear"])
def test_row_placement_clears_the_npc_band(centre, placed):
    _, layout, _ = convert(ROW, RULES)
    assert layout.clear_npc_band(centre, [licon(0, 0, (4, 0))], 1455) == placed


# ----------------------------------------------------------------------------
# Limits of the final checks, on drawn shapes
# ----------------------------------------------------------------------------

def poly(x0, x1, y0, y1):
    return Shape("poly", x0, x1, y0, y1, net=("poly", 0, 0), where=(4, 1))


@pytest.mark.parametrize("gap, fails", [(205, True), (210, False)])
@pytest.mark.parametrize("direction", ["across", "up"])
def test_notch_limit(gap, fails, direction):
    _, layout, _ = convert(ROW, RULES)
    if direction == "across":
        one, other = poly(0, 150, 0, 600), poly(150 + gap, 300 + gap, 0, 600)
    else:
        one, other = poly(0, 600, 0, 150), poly(0, 600, 150 + gap, 300 + gap)
    layout.final = [one, other]
    if fails:
        with pytest.raises(StickError, match=r"poly has a gap of 0\.205 um, narrower than 0\.21 um \(poly\.2\)"):
            layout.check_notches()
    else:
        layout.check_notches()


@pytest.mark.parametrize("reach, fails", [(245, True), (250, False)])
@pytest.mark.parametrize("side", ["left", "right"])
def test_source_drain_extension_limit(reach, fails, side):
    _, layout, _ = convert(PLAIN, RULES)
    gate = next(shape for shape in layout.final if shape.channel)
    height, left, right = gate.y1 - gate.y0, gate.x0 - 250, gate.x1 + 250
    left, right = (gate.x0 - reach, right) if side == "left" else (left, gate.x1 + reach)
    layout.final = [gate, Shape("diff", left, right, gate.y0, gate.y1, net=("diff", 0), kind="n", height=height)]
    if fails:
        with pytest.raises(StickError, match=r"reaches 0\.245 um beyond a gate of 'S', less than poly\.7 \(0\.25 um\)"):
            layout.check_source_drain_extension()
    else:
        layout.check_source_drain_extension()


def test_template_without_npc_band_fails(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text("\n".join(line for line in RULES.read_text().splitlines() if not line.startswith("npc ")) + "\n")
    with pytest.raises(RulesError, match=r"\[template\] lacks npc and has unknown nothing"):
        convert(ROW, path)


def mirrored(folder, path):
    """A copy of a stick with every grid row reversed."""
    lines, inside, out = path.read_text().splitlines(), False, []
    for line in lines:
        if line.strip() in ("base", "back"):
            inside = True
        elif inside and not line.strip():
            inside = False
        elif inside and not line.startswith("#"):
            line = "  ".join(reversed(line.split()))
        out.append(line)
    copy = Path(folder) / path.name
    copy.write_text("\n".join(out) + "\n")
    return copy


@pytest.mark.parametrize("order", ["as drawn", "mirrored"])
def test_nearest_finger_in_both_orders(tmp_path, order):
    path = PLAIN if order == "as drawn" else mirrored(tmp_path, PLAIN)
    _, layout, _ = convert(path, RULES)
    row = next(index for index, chars in enumerate(layout.base) if "S" in chars)
    heights = [next(shape.height for shape in layout.shapes[row, column] if shape.layer == "diff") for column in range(8)]
    expected = [420, 420, 420, 420, 650, 650, 650, 650]
    assert heights == (expected if order == "as drawn" else expected[::-1])
