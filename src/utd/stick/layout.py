# ----------------------------------------------------------------------------
# layout.py: virtual grid placement and rule check
# ----------------------------------------------------------------------------

import dataclasses
import math
import tomllib
from collections import defaultdict

import numpy as np

from ..grid import GRID, finger_nm, nm, snap_down, snap_up
from .parse import DEVICE_KINDS, StickError


@dataclasses.dataclass
class Rules:
    values: dict
    template: dict

    def __getitem__(self, name):
        return nm(self.values[name])


RULE_NAMES = {"difftap.1", "difftap.3", "difftap.8", "difftap.9", "poly.1a", "poly.2", "poly.4", "poly.7", "poly.8",
              "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.8", "licon.8a", "licon.9", "licon.11", "licon.14",
              "licon.15", "psdm.5a", "npc.2", "li.1", "li.3", "li.5", "li.6", "ct.1", "ct.2", "ct.4", "m1.1", "m1.2",
              "m1.4", "m1.5", "m1.6"}
AREA_RULES = {"li.6", "m1.6"}
TEMPLATE_NAMES = {"site_width", "row_height", "rail_width", "rail_li", "nwell_bottom", "nwell_top", "nwell_side",
                  "nsdm", "psdm", "hvtp", "npc"}


class RulesError(Exception):
    pass


def load_rules(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RulesError(f"{path}: {error}") from None
    for section, names in (("rules", RULE_NAMES), ("template", TEMPLATE_NAMES)):
        given = set(table.get(section, {}))
        if given != names:
            missing, unknown = sorted(names - given), sorted(given - names)
            raise RulesError(f"{path}: [{section}] lacks {', '.join(missing) or 'nothing'} and has unknown {', '.join(unknown) or 'nothing'}")
    for name, value in table["rules"].items():
        if name in AREA_RULES:
            if not isinstance(value, (int, float)) or value <= 0:
                raise RulesError(f"{path}: {name} = {value!r} is no area")
        elif not isinstance(value, (int, float)) or value < 0 or nm(value) != round(value * 1000, 6):
            raise RulesError(f"{path}: {name} = {value!r} is no length on the 1 nm grid")
    return Rules(table["rules"], table["template"])


@dataclasses.dataclass
class Shape:
    layer: str          # diff poly licon_d licon_p li mcon met1
    x0: int
    x1: int
    y0: int
    y1: int
    net: tuple = None   # connected piece on its own layer
    kind: str = ""      # n or p for diffusion
    gates: tuple = ()   # (diffusion run, height) of each gate whose poly column this is
    channel: bool = False  # the diffusion under a gate
    height: int = 0     # diffusion height where this shape sits
    where: tuple = None  # (row, column) of the grid point, for messages

    def moved(self, dx, dy):
        return dataclasses.replace(self, x0=self.x0 + dx, x1=self.x1 + dx, y0=self.y0 + dy, y1=self.y1 + dy)

    def flipped(self):
        return dataclasses.replace(self, y0=-self.y1, y1=-self.y0)


# ----------------------------------------------------------------------------
# Spacing rules between shapes
# ----------------------------------------------------------------------------

def spacing_rule(rules, one, other):
    """(least gap, rule) between two shapes, or None where no rule applies."""
    pair = {one.layer, other.layer}
    if pair == {"diff"}:
        return (rules["difftap.3"], "difftap.3") if one.net != other.net else None
    if pair == {"poly"}:
        return (rules["poly.2"], "poly.2") if one.net != other.net else None
    if pair == {"poly", "diff"}:
        poly, diff = (one, other) if one.layer == "poly" else (other, one)
        if any(run == diff.net and diff.height <= height for run, height in poly.gates):
            return None
        return rules["poly.4"], "poly.4"
    if pair == {"licon_d"}:
        return rules["licon.2"], "licon.2"
    if pair == {"licon_p"}:
        # Magic bridges npc gaps below npc.2 within a cell, so only the cuts are spaced
        return rules["licon.2"], "licon.2"
    if pair == {"licon_d", "licon_p"}:
        return rules["licon.14"], "licon.14"
    if pair == {"licon_d", "poly"}:
        return rules["licon.11"], "licon.11"
    if pair == {"licon_p", "diff"}:
        diff = one if one.layer == "diff" else other
        if diff.kind == "p" and rules["licon.9"] + rules["psdm.5a"] > rules["licon.14"]:
            return rules["licon.9"] + rules["psdm.5a"], "licon.9 + psdm.5a"
        return rules["licon.14"], "licon.14"
    if pair == {"li"}:
        return (rules["li.3"], "li.3") if one.net != other.net else None
    if pair == {"mcon"}:
        return rules["ct.2"], "ct.2"
    if pair == {"met1"}:
        return (rules["m1.2"], "m1.2") if one.net != other.net else None
    return None


def spacing(rules, one, other):
    """Least gap between two shapes, or None where no rule applies."""
    found = spacing_rule(rules, one, other)
    return found[0] if found else None


def margin(rules, layer):
    """Least distance from a shape to the cell's side: half the spacing to a neighbour."""
    return {"diff": rules["difftap.3"] // 2, "poly": snap_up(rules["poly.2"] / 2), "li": snap_up(rules["li.3"] / 2),
            "met1": rules["m1.2"] // 2, "licon_d": snap_up(rules["licon.2"] / 2),
            "licon_p": rules["licon.15"] + snap_up(rules["npc.2"] / 2), "mcon": snap_up(rules["ct.2"] / 2)}[layer]


# Layers that no rail covers, kept half a spacing inside the row's edges
EDGE_LAYERS = ("diff", "poly", "licon_d", "licon_p")


def gap(one, other):
    return max(other.x0 - one.x1, one.x0 - other.x1), max(other.y0 - one.y1, one.y0 - other.y1)


class Raster:
    """A 5 nm grid round some shapes, with room beside them in x."""

    def __init__(self, shapes, room=0):
        self.left, self.bottom = min(shape.x0 for shape in shapes) - room, min(shape.y0 for shape in shapes)
        self.shape = ((max(shape.y1 for shape in shapes) - self.bottom) // GRID,
                      (max(shape.x1 for shape in shapes) + room - self.left) // GRID)

    def plane(self, shapes):
        painted = np.zeros(self.shape, dtype=bool)
        for shape in shapes:
            painted[(shape.y0 - self.bottom) // GRID:(shape.y1 - self.bottom) // GRID,
                    (shape.x0 - self.left) // GRID:(shape.x1 - self.left) // GRID] = True
        return painted


# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------

# Directions a character connects on each layer: h left and right, v up and down.
BACK_LAYERS = {"l": {"li": "hv"}, "|": {"li": "v"}, "m": {"met1": "hv"}, "-": {"met1": "h"}, "v": {"li": "hv", "met1": "hv"},
               "+": {"li": "v", "met1": "h"}, "x": {"li": "h", "met1": "v"}}


class Pieces:
    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, one, other):
        self.parent[self.find(one)] = self.find(other)


class Layout:
    """A stick diagram placed on the rule table's pitches."""

    def __init__(self, stick, rules):
        self.stick, self.rules = stick, rules
        self.base, self.back = stick.base.rows, stick.back.rows
        self.nrows, self.ncols = len(self.base), len(self.base[0])
        self.rails = self.find_rails()
        self.check_characters()
        self.runs = self.find_runs()
        self.heights = self.device_heights()
        self.pieces = self.connect()
        self.rail_li = {self.pieces.find(("li", row, 0)) for row in self.rails}
        self.shapes = {(row, column): self.point_shapes(row, column) for row in range(self.nrows) for column in range(self.ncols)}

    def fail(self, plane, row, column, message):
        line, place = self.stick.where(plane, row, column)
        raise StickError(self.stick.path, line, place, message)

    # ------------------------------------------------------------------
    # Reading the grid
    # ------------------------------------------------------------------

    def find_rails(self):
        rails = [row for row in range(self.nrows) if all(char == "=" for char in self.back[row])]
        for row in range(self.nrows):
            for column, char in enumerate(self.back[row]):
                if char == "=" and row not in rails:
                    self.fail("back", row, column, "'=' marks a rail row and fills it")
        wanted = self.stick.height + 1
        if len(rails) != wanted or rails[0] != 0 or rails[-1] != self.nrows - 1:
            self.fail("back", 0, 0, f"a height of {self.stick.height} needs {wanted} rail rows, the first and last among them")

        # poly may cross the middle rail of a double-height cell, over its n-well
        for row in rails:
            allowed = "." if row in (rails[0], rails[-1]) else ".g"
            for column, char in enumerate(self.base[row]):
                if char not in allowed:
                    message = "nothing is drawn in the base grid on an outer rail row" if allowed == "." else "the middle rail takes only poly ('g')"
                    self.fail("base", row, column, message)
        return rails

    def check_characters(self):
        for row in range(self.nrows):
            for column in range(self.ncols):
                char, above = self.base[row][column], self.back[row][column]
                if char in "co" and "li" not in BACK_LAYERS.get(above, {"li": ""} if above in self.stick.pins else {}):
                    self.fail("base", row, column, f"contact '{char}' has no li1 above it in the back grid")
        placed = {char for row in self.back for char in row}
        for letter, pin in self.stick.pins.items():
            if letter not in placed:
                raise StickError(self.stick.path, 1, 1, f"pin {pin.name} ('{letter}') is placed nowhere in the back grid")

    def kind_of(self, char):
        if char in self.stick.devices:
            return DEVICE_KINDS[self.stick.devices[char].kind]
        return char if char in "np" else None

    def find_runs(self):
        """{(row, column): run number} for every diffusion cell, with each run's kind."""
        runs, self.run_kind, number = {}, {}, 0
        for row in range(self.nrows):
            column = 0
            while column < self.ncols:
                if self.base[row][column] not in "npc" and self.base[row][column] not in self.stick.devices:
                    column += 1
                    continue
                start = column
                while column < self.ncols and (self.base[row][column] in "npc" or self.base[row][column] in self.stick.devices):
                    column += 1
                cells = list(range(start, column))
                chars = [self.base[row][index] for index in cells]
                kinds = {self.kind_of(char) for char in chars} - {None}
                if not kinds:
                    self.fail("base", row, start, "diffusion contact with no diffusion or device beside it")
                if len(kinds) > 1:
                    self.fail("base", row, start, "a diffusion run mixes n and p")
                if not any(char in self.stick.devices for char in chars):
                    self.fail("base", row, start, "a diffusion run holds no gate")
                if chars[0] != "c" or chars[-1] != "c":
                    self.fail("base", row, start if chars[0] != "c" else column - 1, "a diffusion run must begin and end with a contact")
                for index in range(len(chars) - 1):
                    if chars[index] in self.stick.devices and chars[index + 1] in self.stick.devices:
                        self.fail("base", row, cells[index + 1], "two gates meet with no diffusion between them")
                for index in cells:
                    runs[row, index] = number
                self.run_kind[number] = kinds.pop()
                number += 1
        return runs

    def device_heights(self):
        counts = defaultdict(list)
        for row in range(self.nrows):
            for column, char in enumerate(self.base[row]):
                if char in self.stick.devices:
                    counts[char].append((row, column))
        heights = {}
        for letter, device in self.stick.devices.items():
            if not counts[letter]:
                raise StickError(self.stick.path, device.line, 1, f"device '{letter}' is drawn nowhere")
            width = finger_nm(device.width, len(counts[letter]))
            row, column = counts[letter][0]
            if width < self.rules["difftap.1"]:
                self.fail("base", row, column, f"finger width {width / 1000:g} um of '{letter}' is below difftap.1 ({self.rules.values['difftap.1']:g} um)")
            if snap_down(nm(device.length)) < self.rules["poly.1a"]:
                self.fail("base", row, column, f"length {device.length:g} um of '{letter}' is below poly.1a ({self.rules.values['poly.1a']:g} um)")
            if nm(device.length) % (2 * GRID):
                self.fail("base", row, column, f"length {device.length:g} um of '{letter}' is no multiple of 10 nm")
            for place in counts[letter]:
                heights[place] = width
        return heights

    def connect(self):
        pieces = Pieces()
        for row in range(self.nrows):
            for column in range(self.ncols):
                for layer, ways in self.layers_at(row, column).items():
                    pieces.find((layer, row, column))
                    for drow, dcolumn, way in ((0, 1, "h"), (1, 0, "v")):
                        other = (row + drow, column + dcolumn)
                        if other[0] >= self.nrows or other[1] >= self.ncols or way not in ways:
                            continue
                        if way in self.layers_at(*other).get(layer, ""):
                            pieces.join((layer, row, column), (layer, *other))
        return pieces

    def layers_at(self, row, column):
        """{layer: directions it connects} for one grid cell."""
        char, above = self.base[row][column], self.back[row][column]
        found = {}
        if row in self.rails:
            return {"li": "hv", "met1": "hv", "poly": "v"} if char == "g" else {"li": "hv", "met1": "hv"}
        if char in self.stick.devices:
            found["poly"], found["diff"] = "v", "h"
        elif char in "np":
            found["diff"] = "h"
        elif char == "c":
            found["diff"], found["li"] = "h", "hv"
        elif char == "o":
            found["poly"], found["li"] = "hv", "hv"
        elif char == "g":
            found["poly"] = "hv"
        back = BACK_LAYERS.get(above, {"li": "hv"} if above in self.stick.pins else {})
        for layer, ways in back.items():
            found[layer] = "".join(sorted(set(found.get(layer, "")) | set(ways))) if char != "c" or layer != "li" else ways
        return found

    def net(self, layer, row, column):
        if layer == "diff":
            return ("diff", self.runs[row, column])
        return self.pieces.find((layer, row, column))

    # ------------------------------------------------------------------
    # Shapes of one grid cell, about its grid point
    # ------------------------------------------------------------------

    def diffusion_height(self, row, column):
        if (row, column) in self.heights:
            return self.heights[row, column]
        run = self.runs[row, column]
        fingers = [(abs(other - column), height) for (line, other), height in self.heights.items()
                   if line == row and self.runs.get((line, other)) == run]
        nearest = min(distance for distance, _ in fingers)
        return max(height for distance, height in fingers if distance == nearest)

    def poly_width(self, row, column):
        """A poly wire in a gate's column is as wide as that gate is long."""
        lengths = []
        for step in (-1, 1):
            line = row
            while 0 <= line < self.nrows and "v" in self.layers_at(line, column).get("poly", ""):
                char = self.base[line][column]
                if char in self.stick.devices:
                    lengths.append(nm(self.stick.devices[char].length))
                    break
                line += step
        return max(lengths, default=self.rules["poly.1a"])

    def gate_beside(self, row, column):
        """Gates straight above and below a poly point, whose end caps that poly continues."""
        return tuple((self.net("diff", line, column), self.heights[line, column]) for line in (row - 1, row + 1)
                     if 0 <= line < self.nrows and self.base[line][column] in self.stick.devices)

    def poly_runs_vertically(self, row, column):
        near = [(row + step, column, "v") for step in (-1, 1)] + [(row, column + step, "h") for step in (-1, 1)]
        ways = {way for line, other, way in near if 0 <= line < self.nrows and 0 <= other < self.ncols
                and way in self.layers_at(line, other).get("poly", "")}
        return ways == {"v"}

    def point_shapes(self, row, column):
        rules, char, above = self.rules, self.base[row][column], self.back[row][column]
        where, shapes = (row, column), []

        def add(layer, x0, x1, y0, y1, **extra):
            net = self.net(layer, row, column) if layer in ("diff", "poly", "li", "met1") else None
            shapes.append(Shape(layer, x0, x1, y0, y1, net=net, where=where, **extra))

        if row in self.rails:
            if char == "g":
                width = self.poly_width(row, column)
                add("poly", -width // 2, width // 2, -rules["poly.1a"] // 2, rules["poly.1a"] // 2, gates=self.gate_beside(row, column))
            return shapes
        half_licon = rules["licon.1"] // 2
        if char in self.stick.devices:
            height, length = self.heights[row, column], nm(self.stick.devices[char].length)
            low = -snap_down(height / 2)
            add("diff", -length // 2, length // 2, low, low + height, kind=self.run_kind[self.runs[row, column]], height=height, channel=True)
            add("poly", -length // 2, length // 2, low - rules["poly.8"], low + height + rules["poly.8"],
                gates=((self.net("diff", row, column), height),))
        elif char in "np":
            height = self.diffusion_height(row, column)
            low = -snap_down(height / 2)
            add("diff", 0, 0, low, low + height, kind=self.run_kind[self.runs[row, column]], height=height)
        elif char == "c":
            height = self.diffusion_height(row, column)
            low = -snap_down(height / 2)
            reach = half_licon + rules["licon.5a"]
            add("diff", -reach, reach, low, low + height, kind=self.run_kind[self.runs[row, column]], height=height)
            pitch = rules["licon.1"] + rules["licon.2"]
            cuts = max(1, (height - 2 * rules["licon.5c"] + rules["licon.2"]) // pitch)
            span = cuts * pitch - rules["licon.2"]
            if span > height - 2 * rules["licon.5c"]:
                self.fail("base", row, column, f"diffusion {height / 1000:g} um high cannot enclose a contact")
            first = low + snap_down((height - span) / 2)
            for cut in range(cuts):
                bottom = first + cut * pitch
                add("licon_d", -half_licon, half_licon, bottom, bottom + rules["licon.1"])
            # li1 that runs on to a rail encloses the cuts at its ends, as the kit's
            # source contacts do; any other contact's li1 encloses them at its sides
            if self.net("li", row, column) in self.rail_li:
                add("li", -half_licon, half_licon, first - rules["li.5"], first + span + rules["li.5"])
            else:
                add("li", -half_licon - rules["li.5"], half_licon + rules["li.5"], first, first + span)
        elif char == "o":
            # the poly pad lies along its poly, the li1 pad along the row
            wide, narrow = half_licon + rules["licon.8a"], half_licon + rules["licon.8"]
            if self.poly_runs_vertically(row, column):
                add("poly", -narrow, narrow, -wide, wide)
            else:
                add("poly", -wide, wide, -narrow, narrow)
            add("licon_p", -half_licon, half_licon, -half_licon, half_licon)
            reach = max(half_licon + rules["li.5"], snap_up(rules.values["li.6"] * 1e6 / rules["li.1"] / 2))
            add("li", -reach, reach, -half_licon, half_licon)
        elif char == "g":
            width = self.poly_width(row, column)
            add("poly", -width // 2, width // 2, -rules["poly.1a"] // 2, rules["poly.1a"] // 2, gates=self.gate_beside(row, column))

        back = BACK_LAYERS.get(above, {"li": "hv"} if above in self.stick.pins else {})
        half_li, half_m1 = rules["li.1"] // 2, rules["m1.1"] // 2
        if "li" in back and char not in "co":
            reach = max(half_li, rules["ct.1"] // 2 + rules["ct.4"]) if above == "v" else half_li
            add("li", -reach, reach, -reach, reach)
        if above == "v":
            half_mcon = rules["ct.1"] // 2
            pad = half_mcon + max(rules["m1.4"], rules["m1.5"], snap_up(math.sqrt(rules.values["m1.6"]) * 500 - half_mcon))
            add("mcon", -half_mcon, half_mcon, -half_mcon, half_mcon)
            add("met1", -pad, pad, -pad, pad)
        elif "met1" in back:
            add("met1", -half_m1, half_m1, -half_m1, half_m1)
        return shapes

    # ------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------

    def place(self):
        self.x = self.place_columns()
        self.width = self.stick.sites * nm(self.rules.template["site_width"])
        self.height = self.stick.height * nm(self.rules.template["row_height"])
        self.y = self.place_rows()
        self.final = self.all_shapes()
        self.check()
        return self

    def place_columns(self):
        rules, x = self.rules, []
        for column in range(self.ncols):
            least = x[-1] + GRID if x else 0
            for row in range(self.nrows):
                for shape in self.shapes[row, column]:
                    least = max(least, margin(rules, shape.layer) - shape.x0)
                for before in range(column):
                    for one in self.shapes[row, before]:
                        for other in self.shapes[row, column]:
                            space = spacing(rules, one, other)
                            if space is None or one.y0 - space >= other.y1 or other.y0 >= one.y1 + space:
                                continue
                            least = max(least, x[before] + one.x1 + space - other.x0)
                least = max(least, self.full_width_reach(row, column, x))
            x.append(least)
        used = max([x[column] + shape.x1 + margin(rules, shape.layer) for (row, column), shapes in self.shapes.items() for shape in shapes], default=0)
        room = self.stick.sites * nm(rules.template["site_width"])
        if used > room:
            line, place = self.stick.lines["sites"]
            raise StickError(self.stick.path, line, place, f"the cell needs {used / 1000:g} um, more than {self.stick.sites} sites ({room / 1000:g} um)")
        shift = snap_down((room - used) / 2)
        return [value + shift for value in x]

    def full_width_reach(self, row, column, x):
        """Least x that keeps the diffusion of every gate's full width poly.7 beyond it.

        Toward the left a gate needs poly.7 of diffusion at its own height before
        its run narrows, ends or meets the next gate. Toward the right the last
        point at a gate's height before the run narrows or ends is held as far out.
        """
        if (row, column) not in self.runs:
            return 0
        devices, reach, least = self.stick.devices, self.rules["poly.7"], 0
        run = self.runs[row, column]

        def diff(place):
            return next(shape for shape in self.shapes[row, place] if shape.layer == "diff")

        def half(place):
            return nm(devices[self.base[row][place]].length) // 2

        char = self.base[row][column]
        if char in devices:
            height = self.heights[row, column]
            place = column - 1
            while self.runs.get((row, place)) == run:
                if self.base[row][place] in devices:
                    least = max(least, x[place] + half(place) + reach + half(column))
                    break
                if diff(place).height < height:
                    least = max(least, x[place + 1] + diff(place + 1).x0 + reach + half(column))
                    break
                place -= 1
            else:
                least = max(least, x[place + 1] + diff(place + 1).x0 + reach + half(column))
            return least

        # this point ends a full-width stretch of each gate to its left
        following = diff(column + 1).height if self.runs.get((row, column + 1)) == run else 0
        place, lowest = column - 1, diff(column).height
        while self.runs.get((row, place)) == run:
            if self.base[row][place] in devices:
                height = self.heights[row, place]
                if height <= lowest and following < height:
                    least = max(least, x[place] + half(place) + reach - diff(column).x1)
                break
            lowest = min(lowest, diff(place).height)
            place -= 1
        return least

    def row_shapes(self, row):
        """Shapes of a row with its horizontal wires, x placed, y about the row."""
        found = []
        for column in range(self.ncols):
            found += [shape.moved(self.x[column], 0) for shape in self.shapes[row, column]]
        for column in range(self.ncols - 1):
            found += self.horizontal_wires(row, column, 0)
        return found

    def rail_shapes(self, row, y):
        rules, template = self.rules, self.rules.template
        half_rail, half_li = nm(template["rail_width"]) // 2, nm(template["rail_li"]) // 2
        net_li, net_m1 = self.net("li", row, 0), self.net("met1", row, 0)
        found = [Shape("met1", 0, self.width, y - half_rail, y + half_rail, net=net_m1), Shape("li", 0, self.width, y - half_li, y + half_li, net=net_li)]
        site, half_mcon = nm(template["site_width"]), rules["ct.1"] // 2
        for index in range(self.width // site):
            middle = index * site + site // 2
            found.append(Shape("mcon", middle - half_mcon, middle + half_mcon, y - half_mcon, y + half_mcon))
        return found

    def place_rows(self):
        template = self.rules.template
        y = {}
        for index, row in enumerate(self.rails):
            y[row] = (len(self.rails) - 1 - index) * nm(template["row_height"])
        for top, bottom in zip(self.rails, self.rails[1:]):
            ground_below = (len(self.rails) - 1 - self.rails.index(bottom)) % 2 == 0
            self.place_band(y, top, bottom, ground_below)
        return [y[row] for row in range(self.nrows)]

    def place_band(self, y, top, bottom, ground_below):
        """Rows between two rails, in a frame whose height is measured from VGND."""
        rules, template = self.rules, self.rules.template
        sign = 1 if ground_below else -1
        ground, power = (bottom, top) if ground_below else (top, bottom)
        origin = y[ground]
        order = list(range(bottom - 1, top, -1)) if ground_below else list(range(top + 1, bottom))
        pitch = nm(template["row_height"])
        well = nm(template["nwell_bottom"])

        def shapes_of(row):
            if row in self.rails:
                return [shape if sign > 0 else shape.flipped() for shape in self.rail_shapes(row, 0)]
            return [shape if sign > 0 else shape.flipped() for shape in self.row_shapes(row)]

        frame = {ground: 0, power: pitch}
        rows = [ground] + order + [power]
        cached = {row: shapes_of(row) for row in rows}

        def need(low, high):
            least = GRID
            for one in cached[low]:
                for other in cached[high]:
                    space = spacing(rules, one, other)
                    if space is None or other.x0 >= one.x1 + space or one.x0 >= other.x1 + space:
                        continue
                    least = max(least, one.y1 + space - other.y0)
            return least

        needs = {}

        def between(low, high):
            if (low, high) not in needs:
                needs[low, high] = need(low, high)
            return needs[low, high]

        for position, row in enumerate(order, 1):
            least = max(frame[rows[earlier]] + between(rows[earlier], row) for earlier in range(position))
            for shape in cached[row]:
                if shape.layer == "diff" and shape.kind == "p":
                    least = max(least, well + rules["difftap.8"] - shape.y0)
                if shape.layer in EDGE_LAYERS:
                    least = max(least, margin(rules, shape.layer) - shape.y0)
            frame[row] = self.clear_npc_band(least, cached[row], self.npc_top(any(shape.layer == "diff" and shape.kind == "p" for line in order for shape in cached[line])))
            for shape in cached[row]:
                if shape.layer == "diff" and shape.kind == "n" and least + shape.y1 > well - rules["difftap.9"]:
                    self.fail("base", row, 0, f"n diffusion of this row cannot stay {rules.values['difftap.9']:g} um below the n-well")
        early = {row: frame[row] for row in order}
        first_p = next((position for position, row in enumerate(order) if any(shape.layer == "diff" and shape.kind == "p" for shape in cached[row])), len(order))
        def ceiling(row):
            """Highest place below the VPWR edge, which a mirrored row above may reach too."""
            return min([pitch - margin(rules, shape.layer) - shape.y1 for shape in cached[row] if shape.layer in EDGE_LAYERS], default=pitch)

        for position in range(len(order) - 1, first_p - 1, -1):
            row = order[position]
            frame[row] = min([frame[rows[later]] - between(row, rows[later]) for later in range(position + 2, len(rows))] + [ceiling(row)])
            if frame[row] < early[row]:
                self.fail("base", row, 0, f"this row does not fit in the cell's height ({(early[row] - frame[row]) / 1000:g} um short)")
        for position in range(first_p):
            row = order[position]
            later = min([frame[rows[index]] - between(row, rows[index]) for index in range(position + 2, len(rows))] + [ceiling(row)])
            if frame[row] > later:
                self.fail("base", row, 0, f"this row does not fit in the cell's height ({(frame[row] - later) / 1000:g} um short)")
        for row in order:
            y[row] = origin + sign * frame[row]

    # ------------------------------------------------------------------
    # Final geometry
    # ------------------------------------------------------------------

    def horizontal_wires(self, row, column, y):
        """Wires from one grid cell to the next on its right, about height y."""
        found = []
        left, right = self.shapes[row, column], self.shapes[row, column + 1]
        x0, x1 = self.x[column], self.x[column + 1]
        for layer, ways in self.layers_at(row, column).items():
            if "h" not in ways or "h" not in self.layers_at(row, column + 1).get(layer, ""):
                continue
            ends = [shape for shape in left + right if shape.layer == layer]
            if layer == "diff":
                thick = min(shape.height for shape in ends)
                low = -snap_down(thick / 2)
                found.append(Shape("diff", x0, x1, y + low, y + low + thick, net=self.net(layer, row, column), kind=ends[0].kind,
                                   height=thick, where=(row, column)))
                continue
            thick = min(shape.y1 - shape.y0 for shape in ends)
            half = snap_down(thick / 2)
            found.append(Shape(layer, x0, x1, y - half, y - half + thick, net=self.net(layer, row, column), where=(row, column)))
        return found

    def vertical_wires(self, row, column):
        """Wires from one grid cell to the one below it."""
        found, below = [], row + 1
        for layer, ways in self.layers_at(row, column).items():
            if layer == "diff" or "v" not in ways or "v" not in self.layers_at(below, column).get(layer, ""):
                continue
            if row in self.rails and below in self.rails:
                continue
            upper, lower = self.shapes[row, column], self.shapes[below, column]
            ends = [shape for shape in upper + lower if shape.layer == layer]
            thick = min(shape.x1 - shape.x0 for shape in ends)
            half, x = snap_down(thick / 2), self.x[column]
            shape = Shape(layer, x - half, x - half + thick, self.y[below], self.y[row], net=self.net(layer, row, column), where=(row, column))
            shape.gates = tuple(dict.fromkeys(gate for one in ends for gate in one.gates))
            found.append(shape)
        return found

    def all_shapes(self):
        found = []
        for row in range(self.nrows):
            if row in self.rails:
                found += self.rail_shapes(row, self.y[row])
            for column in range(self.ncols):
                for shape in self.shapes[row, column]:
                    found.append(shape.moved(self.x[column], self.y[row]))
            if row not in self.rails:
                for column in range(self.ncols - 1):
                    found += self.horizontal_wires(row, column, self.y[row])
        for row in range(self.nrows - 1):
            for column in range(self.ncols):
                found += self.vertical_wires(row, column)
        return found

    def check(self):
        """Every spacing of the table holds between the placed shapes."""
        rules, shapes = self.rules, sorted(self.final, key=lambda shape: shape.x0)
        reach = max([rules[name] for name in ("difftap.3", "poly.2", "licon.14", "li.3", "ct.2", "m1.2")] + [rules["licon.9"] + rules["psdm.5a"]])
        for index, one in enumerate(shapes):
            for other in shapes[index + 1:]:
                if other.x0 > one.x1 + reach:
                    break
                found = spacing_rule(rules, one, other)
                if found is None:
                    continue
                space, rule = found
                across, up = gap(one, other)
                if across < space and up < space:
                    place = one.where or other.where
                    plane = "back" if one.layer in ("li", "met1", "mcon") else "base"
                    if place:
                        self.fail(plane, place[0], place[1], f"{one.layer} and {other.layer} lie {max(across, up) / 1000:g} um apart, closer than {space / 1000:g} um ({rule})")
                    raise StickError(self.stick.path, 1, 1, f"{one.layer} and {other.layer} near the rails lie too close ({rule})")
        self.check_notches()
        self.check_source_drain_extension()
        self.check_npc_band()
        well_low, well_high = self.well_band()
        for shape in self.final:
            if shape.layer == "diff" and shape.kind == "p" and (shape.y0 < well_low + rules["difftap.8"] or shape.y1 > well_high - rules["difftap.8"]):
                self.fail("base", *shape.where, "p diffusion outside the n-well's enclosure")
            if shape.layer == "diff" and shape.kind == "n" and shape.y1 > well_low - rules["difftap.9"] and shape.y0 < well_high + rules["difftap.9"]:
                self.fail("base", *shape.where, "n diffusion too close to the n-well")

    def check_notches(self):
        """No gap inside one layer, of one net or two, narrower than the layer's spacing.

        The pairwise check skips shapes of one net, yet the kit's spacing rules
        hold between any two edges that face each other across empty space.
        """
        limits = {"diff": ("difftap.3", self.rules["difftap.3"]), "poly": ("poly.2", self.rules["poly.2"]),
                  "li": ("li.3", self.rules["li.3"]), "met1": ("m1.2", self.rules["m1.2"])}
        for layer, (rule, space) in limits.items():
            shapes = [shape for shape in self.final if shape.layer == layer and shape.x1 > shape.x0 and shape.y1 > shape.y0]
            if not shapes:
                continue
            area = Raster(shapes)
            plane = area.plane(shapes)
            left, bottom = area.left, area.bottom
            for transposed, grid in ((False, plane), (True, plane.T)):
                edges = np.diff(grid.astype(np.int8), axis=1)
                for line in range(grid.shape[0]):
                    ends, starts = np.flatnonzero(edges[line] == -1), np.flatnonzero(edges[line] == 1)
                    for end in ends:
                        later = starts[starts > end]
                        if later.size and (later[0] - end) * GRID < space:
                            x, y = (line, end + 1) if transposed else (end + 1, line)
                            self.fail_near(layer, left + x * GRID, bottom + y * GRID, f"{layer} has a gap of {(later[0] - end) * GRID / 1000:g} um, narrower than {space / 1000:g} um ({rule})")

    def check_source_drain_extension(self):
        """Diffusion of a gate's full width reaches poly.7 beyond it on both sides."""
        reach = self.rules["poly.7"]
        gates = [shape for shape in self.final if shape.channel]
        diffusion = [shape for shape in self.final if shape.layer == "diff" and shape.x1 > shape.x0 and shape.y1 > shape.y0]
        area = Raster(diffusion, reach)
        covered, channel = area.plane(diffusion), area.plane(gates)
        left, bottom = area.left, area.bottom
        for shape in gates:
            rows = slice((shape.y0 - bottom) // GRID, (shape.y1 - bottom) // GRID)
            for start, step in (((shape.x1 - left) // GRID, 1), ((shape.x0 - left) // GRID - 1, -1)):
                extent, column = 0, start
                while extent < reach and covered[rows, column].all() and not channel[rows, column].any():
                    extent, column = extent + GRID, column + step
                if extent < reach:
                    letter = self.base[shape.where[0]][shape.where[1]]
                    self.fail("base", *shape.where, f"diffusion of the full finger reaches {extent / 1000:g} um beyond a gate of '{letter}', less than poly.7 ({reach / 1000:g} um)")

    def npc_top(self, holds_p):
        """Top of the npc band above VGND; a band with no p diffusion takes it up to its poly contact margin."""
        if holds_p:
            return nm(self.rules.template["npc"][1])
        return nm(self.rules.template["row_height"]) - margin(self.rules, "licon_p")

    def clear_npc_band(self, least, shapes, top):
        """Least height at which the row's poly contacts merge with the npc band or keep npc.2 from it."""
        cuts = [shape for shape in shapes if shape.layer == "licon_p"]
        if not cuts:
            return least
        grow, space = self.rules["licon.15"], self.rules["npc.2"]
        low, high = min(cut.y0 for cut in cuts) - grow, max(cut.y1 for cut in cuts) + grow
        bottom = nm(self.rules.template["npc"][0])
        if 0 < bottom - (least + high) < space:
            return bottom - high
        if 0 < least + low - top < space:
            return top + space - low
        return least

    def npc_bands(self):
        """The template's npc band of each row, in the cell's own y."""
        low = nm(self.rules.template["npc"][0])
        pitch, bands = nm(self.rules.template["row_height"]), []
        for index in range(self.stick.height):
            origin, sign = ((index + 1) * pitch, -1) if index % 2 else (index * pitch, 1)
            holds_p = any(shape.layer == "diff" and shape.kind == "p" and index * pitch < (shape.y0 + shape.y1) / 2 < (index + 1) * pitch
                          for shape in self.final)
            bands.append(tuple(sorted((origin + sign * low, origin + sign * self.npc_top(holds_p)))))
        return bands

    def check_npc_band(self):
        """The npc that Magic draws round poly licons merges with the band or keeps npc.2 from it.

        Magic bridges the npc of two poly licons closer than npc.2 with a step that
        may come within npc.2 of the band, so a group of bridged licons merges with
        the band only if each of them reaches it.
        """
        grow, space = self.rules["licon.15"], self.rules["npc.2"]
        cuts = [shape for shape in self.final if shape.layer == "licon_p"]
        squares = [(cut.x0 - grow, cut.x1 + grow, cut.y0 - grow, cut.y1 + grow) for cut in cuts]
        groups = Pieces()
        for one in range(len(cuts)):
            for other in range(one + 1, len(cuts)):
                a, b = squares[one], squares[other]
                if max(b[0] - a[1], a[0] - b[1]) < space and max(b[2] - a[3], a[2] - b[3]) < space:
                    groups.join(one, other)
        for bottom, top in self.npc_bands():
            apart = [max(bottom - square[3], square[2] - top) for square in squares]
            for index, cut in enumerate(cuts):
                group = [other for other in range(len(cuts)) if groups.find(other) == groups.find(index)]
                if any(apart[other] <= 0 for other in group) and apart[index] > 0:
                    self.fail("base", *cut.where, f"the npc of this poly contact lies {apart[index] / 1000:g} um from the npc band and is bridged to npc that reaches it, so it must reach the band itself")
                if 0 < apart[index] < space:
                    self.fail("base", *cut.where, f"the npc of this poly contact lies {apart[index] / 1000:g} um from the npc band, closer than npc.2 ({space / 1000:g} um)")

    def fail_near(self, layer, x, y, message):
        nearest = min((shape for shape in self.final if shape.layer == layer and shape.where),
                      key=lambda shape: max(shape.x0 - x, x - shape.x1, 0) + max(shape.y0 - y, y - shape.y1, 0))
        self.fail("back" if layer in ("li", "met1") else "base", nearest.where[0], nearest.where[1], message)

    def well_band(self):
        template = self.rules.template
        bottom = nm(template["nwell_bottom"])
        if self.stick.height == 1:
            return bottom, self.height + nm(template["nwell_top"])
        return bottom, self.height - bottom
