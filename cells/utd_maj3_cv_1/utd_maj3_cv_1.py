# ----------------------------------------------------------------------------
# utd_maj3_cv_1.py: conventional footed domino majority, (A & B) | (A & C) | (B & C)
# ----------------------------------------------------------------------------
import hdl21 as h

from utd.schematic.devices import domino_stage, nfet


# utd.schematic.export builds every cell through its cell() function
def cell(W0=0.42, keeper_l=1.0, pullup_w=6.0) -> h.Module:
    @h.module
    class utd_maj3_cv_1:
        CLK  = h.Input()
        A    = h.Input()
        B    = h.Input()
        C    = h.Input()
        Z    = h.Output()
        VPWR = h.Inout()
        VGND = h.Inout()
        VPB  = h.Inout()
        VNB  = h.Inout()

        # dynamic node, middle node of each series pair, shared foot drain
        X  = h.Signal()
        N1 = h.Signal()
        N2 = h.Signal()
        N3 = h.Signal()
        F  = h.Signal()

        # precharge, keeper and output inverter
        precharge, keeper, pullup, pulldown = domino_stage(CLK, X, Z, VPWR, VGND, VPB, VNB, keeper_l, pullup_w)

        # evaluate network: three series pairs, each input once on top and
        # once at the bottom; the suffix is the pair; one shared foot
        input_a1  = nfet(W0, 0.15)(d=X, g=A, s=N1, b=VNB)
        input_b1  = nfet(W0, 0.15)(d=N1, g=B, s=F, b=VNB)
        input_b2  = nfet(W0, 0.15)(d=X, g=B, s=N2, b=VNB)
        input_c2  = nfet(W0, 0.15)(d=N2, g=C, s=F, b=VNB)
        input_c3  = nfet(W0, 0.15)(d=X, g=C, s=N3, b=VNB)
        input_a3  = nfet(W0, 0.15)(d=N3, g=A, s=F, b=VNB)
        foot      = nfet(W0, 0.15)(d=F, g=CLK, s=VGND, b=VNB)

    return utd_maj3_cv_1
