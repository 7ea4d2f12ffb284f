# ----------------------------------------------------------------------------
# devices.py: kit transistor instance makers
# ----------------------------------------------------------------------------
from decimal import Decimal

import hdl21 as h
import sky130_hdl21
from sky130_hdl21.primitives import primitives as kit

from utd.grid import finger_nm


def snap(length) -> Decimal:
    """A drawn size in um, rounded down to the 5 nm grid as the stick converter rounds it."""
    steps = finger_nm(float(length))
    if steps <= 0:
        raise ValueError(f"device size {length} um is not positive")
    return (Decimal(steps) / 1000).normalize()


def nfet(w, l) -> h.ExternalModuleCall:
    """sky130_fd_pr__nfet_01v8 of w by l um."""
    return kit.NMOS_1p8V_STD(sky130_hdl21.MosParams(w=snap(w), l=snap(l)))


def pfet(w, l) -> h.ExternalModuleCall:
    """sky130_fd_pr__pfet_01v8_hvt of w by l um."""
    return kit.PMOS_1p8V_HIGH(sky130_hdl21.MosParams(w=snap(w), l=snap(l)))


def domino_stage(clock, dynamic, output, power, ground, nwell, pwell, keeper_l, pullup_w) -> tuple:
    """Precharge, keeper, pull-up and pull-down that every footed domino cell shares."""
    return (
        pfet(0.42, 0.15)(d=dynamic, g=clock, s=power, b=nwell),
        pfet(0.42, keeper_l)(d=dynamic, g=output, s=power, b=nwell),
        pfet(pullup_w, 0.15)(d=output, g=dynamic, s=power, b=nwell),
        nfet(0.42, 0.15)(d=output, g=dynamic, s=ground, b=pwell),
    )
