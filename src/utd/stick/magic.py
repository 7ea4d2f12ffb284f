# ----------------------------------------------------------------------------
# magic.py: placed stick to Magic .mag text
# ----------------------------------------------------------------------------

import numpy as np

from ..grid import GRID, nm

UNIT = 5  # nm per Magic unit at magscale 1 2
MARGIN = 400

ORDER = ["nwell", "pwell", "scnmos", "scpmoshvt", "ndiff", "pdiff", "ndiffc", "pdiffc", "poly", "polycont",
         "locali", "viali", "metal1"]


class Canvas:
    def __init__(self, width, height):
        self.left, self.bottom = -MARGIN, -MARGIN
        self.shape = ((height + 2 * MARGIN) // GRID, (width + 2 * MARGIN) // GRID)

    def empty(self):
        return np.zeros(self.shape, dtype=bool)

    def paint(self, plane, x0, x1, y0, y1):
        plane[(y0 - self.bottom) // GRID:(y1 - self.bottom) // GRID, (x0 - self.left) // GRID:(x1 - self.left) // GRID] = True

    def boxes(self, plane):
        """Rectangles covering the plane exactly, rows of equal runs merged upward."""
        found, open_boxes = [], {}
        for index in range(plane.shape[0] + 1):
            runs = set()
            if index < plane.shape[0]:
                line = np.concatenate(([False], plane[index], [False]))
                edges = np.flatnonzero(line[1:] != line[:-1])
                runs = set(zip(edges[::2].tolist(), edges[1::2].tolist()))
            for run in list(open_boxes):
                if run not in runs:
                    found.append((run[0], open_boxes.pop(run), run[1], index))
            for run in runs:
                open_boxes.setdefault(run, index)
        return sorted((self.left + x0 * GRID, self.bottom + y0 * GRID, self.left + x1 * GRID, self.bottom + y1 * GRID)
                      for x0, y0, x1, y1 in found)


def planes(layout):
    canvas = Canvas(layout.width, layout.height)
    drawn = {name: canvas.empty() for name in ("ndiff", "pdiff", "poly", "licon_poly", "li", "mcon", "met1")}
    for shape in layout.final:
        if shape.x1 <= shape.x0 or shape.y1 <= shape.y0:
            continue
        if shape.layer == "diff":
            target = "ndiff" if shape.kind == "n" else "pdiff"
        elif shape.layer == "licon_d":
            target = None
        else:
            target = {"poly": "poly", "licon_p": "licon_poly", "li": "li", "mcon": "mcon", "met1": "met1"}[shape.layer]
        if target:
            canvas.paint(drawn[target], shape.x0, shape.x1, shape.y0, shape.y1)
    cuts = canvas.empty()
    for shape in layout.final:
        if shape.layer == "licon_d":
            canvas.paint(cuts, shape.x0, shape.x1, shape.y0, shape.y1)
    contacts = cuts | drawn["licon_poly"]
    types = {
        "scnmos":    drawn["poly"] & drawn["ndiff"],
        "scpmoshvt": drawn["poly"] & drawn["pdiff"],
        "ndiffc":    cuts & drawn["ndiff"],
        "pdiffc":    cuts & drawn["pdiff"],
        "polycont":  drawn["licon_poly"],
        "ndiff":     drawn["ndiff"] & ~drawn["poly"] & ~cuts,
        "pdiff":     drawn["pdiff"] & ~drawn["poly"] & ~cuts,
        "poly":      drawn["poly"] & ~drawn["ndiff"] & ~drawn["pdiff"] & ~drawn["licon_poly"],
        "locali":    drawn["li"] & ~contacts & ~drawn["mcon"],
        "viali":     drawn["mcon"],
        "metal1":    drawn["met1"] & ~drawn["mcon"],
    }
    return canvas, types


def units(value):
    if value % UNIT:
        raise ValueError(f"{value} nm is off the {UNIT} nm grid")
    return value // UNIT


def rect(box):
    return "rect " + " ".join(str(units(value)) for value in box)


def write(layout, command):
    stick, template = layout.stick, layout.rules.template
    width, height = layout.width, layout.height
    canvas, types = planes(layout)
    well_low, well_high = layout.well_band()
    side = nm(template["nwell_side"])
    boxes = {name: canvas.boxes(plane) for name, plane in types.items()}
    boxes["nwell"] = [(-side, well_low, width + side, well_high)]
    half_li = nm(template["rail_li"]) // 2
    boxes["pwell"] = [(0, -half_li, width, well_low)]
    if stick.height == 2:
        boxes["pwell"].append((0, well_high, width, height + half_li))

    lines = [f"# {stick.cell}: written by {command} from {stick.path}", "magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for name in ORDER:
        if boxes.get(name):
            lines.append(f"<< {name} >>")
            lines += [rect(box) for box in boxes[name]]

    lines.append("<< labels >>")
    ports = stick.ports()
    numbers = {name: index for index, name in enumerate(ports, 1)}
    for row, chars in enumerate(stick.back.rows):
        for column, char in enumerate(chars):
            if char in stick.pins:
                pin = stick.pins[char]
                x, y, half = layout.x[column], layout.y[row], 85
                lines.append(f"flabel locali s {units(x - half)} {units(y - half)} {units(x + half)} {units(y + half)} 0 FreeSans 200 0 0 0 {pin.name}")
                lines.append(f"port {numbers[pin.name]} nsew {pin.use} {pin.direction}")
    rails = sorted(layout.y[row] for row in layout.rails)
    half_rail, spot = nm(template["rail_width"]) // 2, (145, 315)
    for index, y in enumerate(rails):
        name = "VGND" if index % 2 == 0 else "VPWR"
        use = "ground" if name == "VGND" else "power"
        lines.append(f"flabel metal1 s {units(spot[0])} {units(y - half_li)} {units(spot[1])} {units(y + half_li)} 0 FreeSans 200 0 0 0 {name}")
        lines.append(f"port {numbers[name]} nsew {use} bidirectional abutment")
        lines.append(f"rlabel metal1 s 0 {units(y - half_rail)} {units(width)} {units(y + half_rail)} 1 {name}")
        lines.append(f"port {numbers[name]} nsew {use} bidirectional abutment")
        body, layer = ("VNB", "pwell") if name == "VGND" else ("VPB", "nwell")
        lines.append(f"flabel {layer} s {units(spot[0])} {units(y - half_li)} {units(spot[1])} {units(y + half_li)} 0 FreeSans 200 0 0 0 {body}")
        lines.append(f"port {numbers[body]} nsew {use} bidirectional")

    site = "unithd" if stick.height == 1 else "utd_dbl"
    lines.append("<< properties >>")
    lines.append(f"string FIXED_BBOX 0 0 {units(width)} {units(height)}")
    lines.append("string LEFclass CORE")
    lines.append(f"string LEFsite {site}")
    lines.append("string LEFsymmetry X Y")
    lines += mask_hints(layout)
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def mask_hints(layout):
    """Implant and npc bands across the whole cell, as the kit's cells have, so that neighbours abut."""
    template, width, pitch = layout.rules.template, layout.width, nm(layout.rules.template["row_height"])
    hints = {"NSDM": [], "PSDM": [], "HVTP": []}
    rows = layout.stick.height
    for index in range(rows):
        flipped = index % 2 == 1
        origin = index * pitch if not flipped else (index + 1) * pitch
        sign = -1 if flipped else 1

        def band(low, high):
            one, other = origin + sign * low, origin + sign * high
            return (0, min(one, other), width, max(one, other))

        nsdm, psdm, hvtp = template["nsdm"], template["psdm"], template["hvtp"]
        hints["NSDM"].append(band(nm(nsdm[0]), nm(nsdm[1])))
        hints["PSDM"].append(band(nm(psdm[0]), pitch + nm(psdm[1]) if index == rows - 1 and not flipped else pitch))
        hints["HVTP"].append(band(nm(hvtp[0]), pitch + nm(hvtp[1])))
    hints["NPC"] = [(0, low, width, high) for low, high in layout.npc_bands()]
    return [f"string MASKHINTS_{name} " + " ".join(" ".join(str(units(value)) for value in box) for box in merge(boxes))
            for name, boxes in hints.items()]


def merge(boxes):
    boxes = sorted(boxes, key=lambda box: box[1])
    merged = [list(boxes[0])]
    for box in boxes[1:]:
        if box[1] <= merged[-1][3]:
            merged[-1][3] = max(merged[-1][3], box[3])
        else:
            merged.append(list(box))
    return [tuple(box) for box in merged]
