# ----------------------------------------------------------------------------
# utd_dbuf_cv_1.py: conventional footed domino buffer
# ----------------------------------------------------------------------------
import hdl21 as h

from utd.schematic.devices import domino_stage, nfet


# utd.schematic.export builds every cell through its cell() function
def cell(W0=0.42, keeper_l=1.0, pullup_w=6.0) -> h.Module:
    @h.module
    class utd_dbuf_cv_1:
        CLK  = h.Input()
        A    = h.Input()
        Z    = h.Output()
        VPWR = h.Inout()
        VGND = h.Inout()
        VPB  = h.Inout()
        VNB  = h.Inout()

        # dynamic node and foot drain
        X = h.Signal()
        F = h.Signal()

        # precharge, keeper and output inverter
        precharge, keeper, pullup, pulldown = domino_stage(CLK, X, Z, VPWR, VGND, VPB, VNB, keeper_l, pullup_w)

        # evaluate stack
        input     = nfet(W0, 0.15)(d=X, g=A, s=F, b=VNB)
        foot      = nfet(W0, 0.15)(d=F, g=CLK, s=VGND, b=VNB)

    return utd_dbuf_cv_1
