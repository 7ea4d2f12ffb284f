# ----------------------------------------------------------------------------
# utd_and2_cv_1.py: conventional footed domino and2
# ----------------------------------------------------------------------------
import hdl21 as h

from utd.schematic.devices import domino_stage, nfet


# utd.schematic.export builds every cell through its cell() function
def cell(W0=0.42, keeper_l=1.0, pullup_w=6.0) -> h.Module:
    @h.module
    class utd_and2_cv_1:
        CLK  = h.Input()
        A    = h.Input()
        B    = h.Input()
        Z    = h.Output()
        VPWR = h.Inout()
        VGND = h.Inout()
        VPB  = h.Inout()
        VNB  = h.Inout()

        # dynamic node, node between A and B, foot drain
        X  = h.Signal()
        N1 = h.Signal()
        F  = h.Signal()

        # precharge, keeper and output inverter
        precharge, keeper, pullup, pulldown = domino_stage(CLK, X, Z, VPWR, VGND, VPB, VNB, keeper_l, pullup_w)

        # evaluate stack: A above B above the foot
        input_a   = nfet(W0, 0.15)(d=X, g=A, s=N1, b=VNB)
        input_b   = nfet(W0, 0.15)(d=N1, g=B, s=F, b=VNB)
        foot      = nfet(W0, 0.15)(d=F, g=CLK, s=VGND, b=VNB)

    return utd_and2_cv_1
