# ----------------------------------------------------------------------------
# utd_ao21_tw_1.py: twin-transistor footed domino and-or, (A1 & A2) | B1
# ----------------------------------------------------------------------------
import hdl21 as h

from utd.schematic.devices import domino_stage, nfet


# utd.schematic.export builds every cell through its cell() function
def cell(W0=0.42, k=1.25, twin_w=0.42, keeper_l=1.0, pullup_w=6.0) -> h.Module:
    @h.module
    class utd_ao21_tw_1:
        CLK  = h.Input()
        A1   = h.Input()
        A2   = h.Input()
        B1   = h.Input()
        Z    = h.Output()
        VPWR = h.Inout()
        VGND = h.Inout()
        VPB  = h.Inout()
        VNB  = h.Inout()

        # dynamic node, node between A1 and A2, one foot drain per branch
        X  = h.Signal()
        N1 = h.Signal()
        F1 = h.Signal()
        F2 = h.Signal()

        # precharge, keeper and output inverter
        precharge, keeper, pullup, pulldown = domino_stage(CLK, X, Z, VPWR, VGND, VPB, VNB, keeper_l, pullup_w)

        # branch 1: A1 above A2 above foot1
        input_a1  = nfet(W0 * k, 0.15)(d=X, g=A1, s=N1, b=VNB)
        input_a2  = nfet(W0 * k, 0.15)(d=N1, g=A2, s=F1, b=VNB)
        foot1     = nfet(W0 * k, 0.15)(d=F1, g=CLK, s=VGND, b=VNB)

        # branch 2: B1 above foot2
        input_b1  = nfet(W0 * k, 0.15)(d=X, g=B1, s=F2, b=VNB)
        foot2     = nfet(W0 * k, 0.15)(d=F2, g=CLK, s=VGND, b=VNB)

        # twins, gated by X, from each input to its device's source
        twin_a1   = nfet(twin_w, 0.15)(d=A1, g=X, s=N1, b=VNB)
        twin_a2   = nfet(twin_w, 0.15)(d=A2, g=X, s=F1, b=VNB)
        twin_b1   = nfet(twin_w, 0.15)(d=B1, g=X, s=F2, b=VNB)

    return utd_ao21_tw_1
