# ----------------------------------------------------------------------------
# __main__.py: stick converter command line
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from . import RulesError, StickError, convert


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m utd.stick")
    parser.add_argument("stick")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--rules", default="tech/rules.toml")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--cell", help="name of the variant cell written")
    args = parser.parse_args(argv)

    overrides = {}
    for item in args.set:
        name, _, value = item.partition("=")
        try:
            overrides[name] = float(value)
        except ValueError:
            print(f"{args.stick}: override '{item}' is not NAME=NUMBER", file=sys.stderr)
            return 1
    try:
        stick, layout, text = convert(args.stick, args.rules, overrides, cell=args.cell)
    except (StickError, RulesError) as error:
        print(error, file=sys.stderr)
        return 1

    output = Path(args.output)
    if output.stem != stick.cell:
        print(f"{args.stick}: the output must be called {stick.cell}.mag", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_suffix(".mag.part")
    partial.write_text(text)
    os.replace(partial, output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
