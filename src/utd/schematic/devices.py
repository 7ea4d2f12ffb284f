# ----------------------------------------------------------------------------
# devices.py: kit transistor instance makers
# ----------------------------------------------------------------------------
from decimal import ROUND_HALF_UP, Decimal

import hdl21 as h
import sky130_hdl21
from sky130_hdl21.primitives import primitives as kit

GRID = Decimal("0.005")


def snap(length) -> Decimal:
    """Round a drawn size in um to the nearest 5 nm grid point."""
    steps = (Decimal(repr(float(length))) / GRID).quantize(Decimal(1), ROUND_HALF_UP)
    if steps <= 0:
        raise ValueError(f"device size {length} um is not positive")
    return (steps * GRID).normalize()


def nfet(w, l) -> h.ExternalModuleCall:
    """sky130_fd_pr__nfet_01v8 of w by l um."""
    return kit.NMOS_1p8V_STD(sky130_hdl21.MosParams(w=snap(w), l=snap(l)))


def pfet(w, l) -> h.ExternalModuleCall:
    """sky130_fd_pr__pfet_01v8_hvt of w by l um."""
    return kit.PMOS_1p8V_HIGH(sky130_hdl21.MosParams(w=snap(w), l=snap(l)))
