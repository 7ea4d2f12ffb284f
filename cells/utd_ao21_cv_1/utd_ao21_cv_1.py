# ----------------------------------------------------------------------------
# utd_ao21_cv_1.py: conventional footed domino and-or, (A1 & A2) | B1
# ----------------------------------------------------------------------------
import hdl21 as h

from utd.schematic.devices import domino_stage, nfet


# utd.schematic.export builds every cell through its cell() function
def cell(W0=0.42, keeper_l=1.0, pullup_w=6.0) -> h.Module:
    @h.module
    class utd_ao21_cv_1:
        CLK  = h.Input()
        A1   = h.Input()
        A2   = h.Input()
        B1   = h.Input()
        Z    = h.Output()
        VPWR = h.Inout()
        VGND = h.Inout()
        VPB  = h.Inout()
        VNB  = h.Inout()

        # dynamic node, node between A1 and A2, shared foot drain
        X  = h.Signal()
        N1 = h.Signal()
        F  = h.Signal()

        # precharge, keeper and output inverter
        precharge, keeper, pullup, pulldown = domino_stage(CLK, X, Z, VPWR, VGND, VPB, VNB, keeper_l, pullup_w)

        # evaluate network: branch 1 A1 above A2, branch 2 B1, one shared foot
        input_a1  = nfet(W0, 0.15)(d=X, g=A1, s=N1, b=VNB)
        input_a2  = nfet(W0, 0.15)(d=N1, g=A2, s=F, b=VNB)
        input_b1  = nfet(W0, 0.15)(d=X, g=B1, s=F, b=VNB)
        foot      = nfet(W0, 0.15)(d=F, g=CLK, s=VGND, b=VNB)

    return utd_ao21_cv_1
