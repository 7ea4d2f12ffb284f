# ----------------------------------------------------------------------------
# parse.py: stick diagram reader
# ----------------------------------------------------------------------------

import ast
import dataclasses
import operator
import re
from pathlib import Path

DEVICE_KINDS = {"nfet_01v8": "n", "pfet_01v8_hvt": "p"}
DIRECTIONS   = {"input", "output", "inout"}
USES         = {"signal", "clock"}
BASE_CHARS   = set("npcog.")
BACK_CHARS   = set("l|m-v+x=.")
SUPPLIES     = ["VPWR", "VGND", "VPB", "VNB"]


class StickError(Exception):
    def __init__(self, path, line, column, message):
        super().__init__(f"{path}:{line}:{column}: {message}")
        self.path, self.line, self.column, self.message = path, line, column, message


@dataclasses.dataclass
class Device:
    letter: str
    kind: str           # kit device name
    width: float        # um, all fingers
    length: float       # um
    line: int


@dataclasses.dataclass
class Pin:
    letter: str
    name: str
    direction: str
    use: str


@dataclasses.dataclass
class Plane:
    rows: list          # [[char, ...], ...]
    places: list        # [[(line, column), ...], ...]


@dataclasses.dataclass
class Stick:
    path: str
    cell: str
    height: int
    sites: int
    params: dict
    devices: dict
    pins: dict
    base: Plane
    back: Plane
    lines: dict = dataclasses.field(default_factory=dict)   # header keyword: (line, column)

    def ports(self):
        return [pin.name for pin in self.pins.values()] + SUPPLIES

    def where(self, plane, row, column):
        return getattr(self, plane).places[row][column]


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(text, params):
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in params:
                raise ValueError(f"unknown parameter '{node.id}'")
            return float(params[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise ValueError(f"'{text}' is not a plain arithmetic expression")

    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise ValueError(f"'{text}' is not an expression") from None
    return value(tree.body)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def read(path, overrides=None):
    path = str(path)
    lines = Path(path).read_text().splitlines()
    return parse(lines, path, overrides or {})


def parse(lines, path, overrides):
    header, planes, current = {}, {}, None
    params, device_lines, pin_lines = {}, [], []

    for number, raw in enumerate(lines, 1):
        text = raw.split("#", 1)[0] if current is None else raw
        if current is not None and raw.strip().startswith("#"):
            continue
        if not text.strip():
            if current is not None and planes[current]:
                current = None
            continue
        words = text.split()
        column = len(text) - len(text.lstrip()) + 1
        keyword = words[0]

        if current is not None and keyword not in ("base", "back"):
            planes[current].append((number, raw))
            continue
        if keyword in ("base", "back"):
            if len(words) != 1:
                raise StickError(path, number, column, f"'{keyword}' stands alone on its line")
            if keyword in planes:
                raise StickError(path, number, column, f"a second '{keyword}' grid")
            current = keyword
            planes[current] = []
        elif keyword in ("cell", "height", "sites"):
            if len(words) != 2:
                raise StickError(path, number, column, f"'{keyword}' takes one value")
            if keyword in header:
                raise StickError(path, number, column, f"'{keyword}' given twice")
            header[keyword] = (words[1], number, column)
        elif keyword == "param":
            if len(words) != 3:
                raise StickError(path, number, column, "expected 'param NAME VALUE'")
            try:
                params[words[1]] = float(words[2])
            except ValueError:
                raise StickError(path, number, column, f"parameter value '{words[2]}' is no number") from None
        elif keyword == "device":
            if len(words) != 5:
                raise StickError(path, number, column, "expected 'device LETTER KIND WIDTH LENGTH'")
            device_lines.append((number, column, words[1:]))
        elif keyword == "pin":
            if len(words) not in (4, 5):
                raise StickError(path, number, column, "expected 'pin LETTER NAME DIRECTION [USE]'")
            pin_lines.append((number, column, words[1:]))
        else:
            raise StickError(path, number, column, f"unknown keyword '{keyword}'")

    for key in ("cell", "height", "sites"):
        if key not in header:
            raise StickError(path, len(lines) or 1, 1, f"the header has no '{key}' line")
    cell, line, column = header["cell"]
    if not re.fullmatch(r"[A-Za-z_]\w*", cell):
        raise StickError(path, line, column, f"'{cell}' is no cell name")
    height = whole(header["height"], path, {1, 2})
    sites = whole(header["sites"], path, None)

    for name, value in overrides.items():
        if name not in params:
            raise StickError(path, 1, 1, f"override '{name}' names no parameter of {cell}")
        params[name] = float(value)

    devices = {}
    for number, column, (letter, kind, width, length) in device_lines:
        if not re.fullmatch("[A-Z]", letter):
            raise StickError(path, number, column, f"device letter '{letter}' is not one capital letter")
        if letter in devices:
            raise StickError(path, number, column, f"device '{letter}' declared twice")
        if kind not in DEVICE_KINDS:
            raise StickError(path, number, column, f"unknown device '{kind}'; the kit devices are {', '.join(DEVICE_KINDS)}")
        try:
            devices[letter] = Device(letter, kind, evaluate(width, params), evaluate(length, params), number)
        except ValueError as error:
            raise StickError(path, number, column, str(error)) from None

    pins = {}
    for number, column, words in pin_lines:
        letter, name, direction = words[:3]
        use = words[3] if len(words) == 4 else "signal"
        if not re.fullmatch("[A-Z]", letter):
            raise StickError(path, number, column, f"pin letter '{letter}' is not one capital letter")
        if letter in pins or name in [pin.name for pin in pins.values()] + SUPPLIES:
            raise StickError(path, number, column, f"pin '{name}' declared twice or names a supply")
        if direction not in DIRECTIONS or use not in USES:
            raise StickError(path, number, column, f"pin direction '{direction}' or use '{use}' unknown")
        pins[letter] = Pin(letter, name, direction, use)

    grids = {}
    for key in ("base", "back"):
        if key not in planes or not planes[key]:
            raise StickError(path, len(lines) or 1, 1, f"no '{key}' grid")
        grids[key] = grid(planes[key], path, key, devices, pins)
    if len(grids["base"].rows) != len(grids["back"].rows) or len(grids["base"].rows[0]) != len(grids["back"].rows[0]):
        line = planes["back"][0][0]
        raise StickError(path, line, 1, "the base and back grids differ in size")
    lines = {key: (line, column) for key, (_, line, column) in header.items()}
    return Stick(path, cell, height, sites, params, devices, pins, grids["base"], grids["back"], lines)


def whole(entry, path, allowed):
    text, line, column = entry
    if not re.fullmatch(r"[1-9]\d*", text) or (allowed and int(text) not in allowed):
        raise StickError(path, line, column, f"'{text}' is not an allowed whole number")
    return int(text)


def grid(entries, path, plane, devices, pins):
    rows, places = [], []
    allowed = (BASE_CHARS | set(devices)) if plane == "base" else (BACK_CHARS | set(pins))
    for number, raw in entries:
        row, place = [], []
        for match in re.finditer(r"\S+", raw):
            token, column = match.group(), match.start() + 1
            if len(token) != 1:
                raise StickError(path, number, column, f"grid cells are one character apart, found '{token}'")
            if token not in allowed:
                raise StickError(path, number, column, f"unknown character '{token}' in the {plane} grid")
            row.append(token)
            place.append((number, column))
        if rows and len(row) != len(rows[0]):
            raise StickError(path, number, 1, f"row has {len(row)} columns, the first has {len(rows[0])}")
        rows.append(row)
        places.append(place)
    return Plane(rows, places)

