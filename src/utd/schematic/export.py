# ----------------------------------------------------------------------------
# export.py: Hdl21 cell to CDL netlist
# ----------------------------------------------------------------------------
import argparse
import dataclasses
import importlib.util
import inspect
import io
import math
import os
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

import hdl21 as h
import sky130_hdl21

BUILDER       = "cell"
WRITER        = "make cdl (python -m utd.schematic.export)"
SUPPLY_PORTS  = ["Z", "VPWR", "VGND", "VPB", "VNB"]
ALWAYS_KEPT   = ["w", "l"]
MULTIPLIER    = "m"
PARAM_PATTERN = re.compile(r"(\w+)='([^']*)'")


class ExportError(Exception):
    pass


def canonical(text: str) -> str:
    try:
        return format(Decimal(text).normalize(), "f")
    except InvalidOperation:
        return text


def microns(text: str) -> str:
    size = canonical(text)
    return size if "." in size else size + ".0"


def kit_defaults() -> dict:
    defaults = {}
    params = sky130_hdl21.MosParams()
    for field in dataclasses.fields(params):
        value = getattr(params, field.name)
        if isinstance(value, h.Literal):
            defaults[field.name] = value.text
        else:
            defaults[field.name] = canonical(str(value.number.scaleb(value.prefix.value)))
    return defaults


# cell loading

def load_cell(cell_path: Path):
    if not cell_path.is_file():
        raise ExportError(f"no cell file {cell_path}")
    spec = importlib.util.spec_from_file_location(f"utd_cell_{cell_path.stem}", cell_path)
    source = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(source)
    builder = getattr(source, BUILDER, None)
    if not callable(builder):
        raise ExportError(f"{cell_path} defines no {BUILDER}() function")
    return builder


def parse_overrides(settings: list) -> dict:
    overrides = {}
    for setting in settings:
        name, equals, text = setting.partition("=")
        name = name.strip()
        if not equals or not name:
            raise ExportError(f"--set {setting}: expected NAME=VALUE")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ExportError(f"--set {setting}: {text!r} is not a number")
        overrides[name] = value
    return overrides


def build(builder, cell_name: str, overrides: dict) -> h.Module:
    accepted = list(inspect.signature(builder).parameters)
    for name in overrides:
        if name not in accepted:
            raise ExportError(
                f"{cell_name} takes no override {name!r} (it takes {', '.join(accepted)})"
            )
    module = builder(**overrides)
    if module.name != cell_name:
        raise ExportError(f"{BUILDER}() built module {module.name}, expected {cell_name}")
    return module


# netlist rewriting

def logical_lines(spice: str) -> list:
    lines = []
    for raw in spice.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExportError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# vlsirtools writes every MosParams field, area and perimeter expressions
# included. The CDL keeps w and l, adds m only when it is not 1, and refuses
# any other field set away from the kit default.
def device_line(line: str, defaults: dict) -> str:
    first_param = PARAM_PATTERN.search(line)
    head = (line[: first_param.start()] if first_param else line).split()
    instance, nets, model = head[0], head[1:-1], head[-1]
    if not instance.startswith("x") or len(nets) != 4:
        raise ExportError(f"not a four-terminal subcircuit call: {line}")
    name = "X" + instance[1:]

    params = dict(PARAM_PATTERN.findall(line))
    written = []
    for key in ALWAYS_KEPT:
        if key not in params:
            raise ExportError(f"{name} has no {key}")
        written.append(f"{key}={microns(params[key])}")
    for key, value in params.items():
        if key in ALWAYS_KEPT or canonical(value) == defaults.get(key):
            continue
        if key != MULTIPLIER:
            raise ExportError(f"{name}: {key}={value} differs from the kit default; only {MULTIPLIER} may")
        written.append(f"{key}={canonical(value)}")

    return " ".join([name, *nets, model, *written])


def rewrite(spice: str, cell_name: str, cell_label: str, overrides: dict) -> str:
    lines = logical_lines(spice)
    opens = [line for line in lines if line.upper().startswith(".SUBCKT")]
    if len(opens) != 1:
        raise ExportError(f"expected one subcircuit, Hdl21 wrote {len(opens)}")

    header = opens[0].split()
    if header[1] != cell_name:
        raise ExportError(f"subcircuit {header[1]}, expected {cell_name}")
    ports = header[2:]
    if ports[0] != "CLK" or ports[-len(SUPPLY_PORTS):] != SUPPLY_PORTS:
        expected = ", ".join(SUPPLY_PORTS)
        raise ExportError(f"port order {' '.join(ports)}: want CLK, inputs, {expected}")

    # header
    output = [f"* {cell_name}: written by {WRITER} from {cell_label}"]
    if overrides:
        settings = [f"{name}={canonical(repr(overrides[name]))}" for name in sorted(overrides)]
        output.append("* set " + " ".join(settings))
    output.append(f".subckt {cell_name} {' '.join(ports)}")

    # devices
    defaults = kit_defaults()
    for line in lines:
        keyword = line.split()[0].upper()
        if keyword in (".SUBCKT", ".ENDS"):
            continue
        if keyword.startswith("."):
            raise ExportError(f"unexpected control line: {line}")
        output.append(device_line(line, defaults))

    output.append(".ends")
    return "\n".join(output) + "\n"


def export(cell_path: Path, overrides: dict) -> str:
    cell_name = cell_path.stem
    module = build(load_cell(cell_path), cell_name, overrides)

    # Hdl21 netlist
    spice = io.StringIO()
    h.netlist(module, dest=spice, fmt="spice")

    # source label
    label = cell_path.as_posix()
    if cell_path.is_absolute():
        relative = os.path.relpath(cell_path, Path.cwd())
        if not relative.startswith(".."):
            label = Path(relative).as_posix()
    return rewrite(spice.getvalue(), cell_name, label, overrides)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m utd.schematic.export", description="Write a cell's CDL netlist."
    )
    parser.add_argument("cell", type=Path, help="cells/CELL/CELL.py")
    parser.add_argument("-o", "--output", type=Path, required=True, help="build/cdl/CELL.cdl")
    parser.add_argument(
        "--set", dest="settings", action="append", default=[], metavar="NAME=VALUE",
        help="generator override, repeatable",
    )
    arguments = parser.parse_args(argv)

    try:
        netlist = export(arguments.cell, parse_overrides(arguments.settings))
    except (ExportError, ValueError) as error:
        print(f"export: {error}", file=sys.stderr)
        return 1

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
