# ------------------------------------------------------------------
# deckhead.py  common head of the generated review decks
# ------------------------------------------------------------------
CORNERS = {"tt": (1.8, 25), "ss": (1.6, 100)}


def head(name, title, corner, generator):
    vdd, temp = CORNERS[corner]
    return [
        f"* {name}: written by {generator}",
        "* ------------------------------------------------------------------",
        f"* {name}  {title}",
        "* ------------------------------------------------------------------",
        f".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
        ".include cells.sp",
        f".param vdd={vdd}",
        f".temp {temp}",
        ".option method=gear",
        "",
    ]
