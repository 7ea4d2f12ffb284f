# ------------------------------------------------------------------
# deckhead.py  common head of the generated review decks
# ------------------------------------------------------------------
import functools
import os
import sys

# plan cases run at tt and ss only
CORNERS = {"tt": (1.8, 25), "ss": (1.6, 100)}
MORE_CORNERS = {"ff": (1.95, -40), "sf": (1.8, 25), "fs": (1.8, 25)}


@functools.cache
def model_lib():
    root = os.environ.get("PDK_ROOT")
    if not root:
        root = "/opt/pdk"
        if not os.path.isdir(os.path.join(root, "sky130A")):
            sys.exit("deckhead: PDK_ROOT is not set and /opt/pdk/sky130A does not exist; "
                     "set PDK_ROOT to the folder that holds sky130A")
        print("deckhead: PDK_ROOT is not set, using /opt/pdk", file=sys.stderr)
    lib = os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(lib):
        sys.exit(f"deckhead: {lib} does not exist; PDK_ROOT must hold sky130A with its combined models")
    return lib


def head(name, title, corner, generator, includes=("cells.sp",), temp=None):
    vdd, corner_temp = {**CORNERS, **MORE_CORNERS}[corner]
    return [
        f"* {name}: written by {generator}",
        "* ------------------------------------------------------------------",
        f"* {name}  {title}",
        "* ------------------------------------------------------------------",
        f".lib {model_lib()} {corner}",
        *(f".include {include}" for include in includes),
        f".param vdd={vdd}",
        f".temp {corner_temp if temp is None else temp}",
        ".option method=gear",
        "",
    ]
