# ----------------------------------------------------------------------------
# grid.py: the 5 nm manufacturing grid
# ----------------------------------------------------------------------------

import math

GRID = 5  # nm


def nm(microns):
    return round(microns * 1000)


# Sizes are rounded to 1e-6 nm first, so that 0.42 * 1.25 stays 525 nm
def snap_down(value):
    """Grid point at or below a length in nm."""
    return int(math.floor(round(value / GRID, 6))) * GRID


def snap_up(value):
    """Grid point at or above a length in nm."""
    return int(math.ceil(round(value / GRID, 6))) * GRID


def finger_nm(width, count=1):
    """Drawn width in nm of one of count fingers of a device width in um."""
    return snap_down(width * 1000 / count)
