# ----------------------------------------------------------------------------
# utd_maj3_tw_1.py: twin-transistor footed domino majority, (A & B) | (A & C) | (B & C)
# ----------------------------------------------------------------------------
import hdl21 as h

from utd.schematic.devices import domino_stage, nfet


# utd.schematic.export builds every cell through its cell() function
def cell(W0=0.42, k=1.25, twin_w=0.42, keeper_l=1.0, pullup_w=6.0) -> h.Module:
    @h.module
    class utd_maj3_tw_1:
        CLK  = h.Input()
        A    = h.Input()
        B    = h.Input()
        C    = h.Input()
        Z    = h.Output()
        VPWR = h.Inout()
        VGND = h.Inout()
        VPB  = h.Inout()
        VNB  = h.Inout()

        # dynamic node, middle node and foot drain of each series pair
        X  = h.Signal()
        N1 = h.Signal()
        N2 = h.Signal()
        N3 = h.Signal()
        F1 = h.Signal()
        F2 = h.Signal()
        F3 = h.Signal()

        # precharge, keeper and output inverter
        precharge, keeper, pullup, pulldown = domino_stage(CLK, X, Z, VPWR, VGND, VPB, VNB, keeper_l, pullup_w)

        # three series pairs, each input once on top and once at the bottom,
        # each pair on its own foot; the suffix is the pair
        input_a1  = nfet(W0 * k, 0.15)(d=X, g=A, s=N1, b=VNB)
        input_b1  = nfet(W0 * k, 0.15)(d=N1, g=B, s=F1, b=VNB)
        foot1     = nfet(W0 * k, 0.15)(d=F1, g=CLK, s=VGND, b=VNB)

        input_b2  = nfet(W0 * k, 0.15)(d=X, g=B, s=N2, b=VNB)
        input_c2  = nfet(W0 * k, 0.15)(d=N2, g=C, s=F2, b=VNB)
        foot2     = nfet(W0 * k, 0.15)(d=F2, g=CLK, s=VGND, b=VNB)

        input_c3  = nfet(W0 * k, 0.15)(d=X, g=C, s=N3, b=VNB)
        input_a3  = nfet(W0 * k, 0.15)(d=N3, g=A, s=F3, b=VNB)
        foot3     = nfet(W0 * k, 0.15)(d=F3, g=CLK, s=VGND, b=VNB)

        # twins, gated by X, from each input to its device's source
        twin_a1   = nfet(twin_w, 0.15)(d=A, g=X, s=N1, b=VNB)
        twin_b1   = nfet(twin_w, 0.15)(d=B, g=X, s=F1, b=VNB)
        twin_b2   = nfet(twin_w, 0.15)(d=B, g=X, s=N2, b=VNB)
        twin_c2   = nfet(twin_w, 0.15)(d=C, g=X, s=F2, b=VNB)
        twin_c3   = nfet(twin_w, 0.15)(d=C, g=X, s=N3, b=VNB)
        twin_a3   = nfet(twin_w, 0.15)(d=A, g=X, s=F3, b=VNB)

    return utd_maj3_tw_1
