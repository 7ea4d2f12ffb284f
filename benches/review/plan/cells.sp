* ------------------------------------------------------------------
* cells.sp  pre-layout domino cells for issue 4 runs
* ------------------------------------------------------------------
* Bodies are tied to the rails. wi is the input and foot width
* (0.42 cv, 0.525 tw), wpu the output pull-up width.

* ==================================================================
* output stage and precharge
* ==================================================================
.subckt dstage CLK X Z VPWR VGND wpu=3.0
Xpre   X   CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkeep  X   Z   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
Xpu    Z   X   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpu} l=0.15
Xpd    Z   X   VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
.ends

* ==================================================================
* dbuf
* ==================================================================
.subckt dbuf_cv CLK A Z VPWR VGND wi=0.42 wpu=3.0
Xout   CLK X Z VPWR VGND dstage wpu={wpu}
Xa     X   A   F    VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
Xfoot  F   CLK VGND VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
.ends

.subckt dbuf_tw CLK A Z VPWR VGND wi=0.525 wpu=3.0
Xout   CLK X Z VPWR VGND dstage wpu={wpu}
Xa     X   A   F    VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
Xfoot  F   CLK VGND VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
Xta    A   X   F    VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* ==================================================================
* and2  (A above B above the foot)
* ==================================================================
.subckt and2_cv CLK A B Z VPWR VGND wi=0.42 wpu=3.0
Xout   CLK X Z VPWR VGND dstage wpu={wpu}
Xa     X   A   N1   VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
Xb     N1  B   F    VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
Xfoot  F   CLK VGND VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
.ends

.subckt and2_tw CLK A B Z VPWR VGND wi=0.525 wpu=3.0
Xout   CLK X Z VPWR VGND dstage wpu={wpu}
Xa     X   A   N1   VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
Xb     N1  B   F    VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
Xfoot  F   CLK VGND VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
Xta    A   X   N1   VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtb    B   X   F    VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* ==================================================================
* or2
* ==================================================================
.subckt or2_cv CLK A B Z VPWR VGND wi=0.42 wpu=3.0
Xout   CLK X Z VPWR VGND dstage wpu={wpu}
Xa     X   A   F    VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
Xb     X   B   F    VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
Xfoot  F   CLK VGND VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
.ends

.subckt or2_tw CLK A B Z VPWR VGND wi=0.525 wpu=3.0
Xout   CLK X Z VPWR VGND dstage wpu={wpu}
Xa     X   A   F    VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
Xb     X   B   F    VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
Xfoot  F   CLK VGND VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
Xta    A   X   F    VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtb    B   X   F    VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* ==================================================================
* ao21  (A1 above A2, in parallel with B1)
* ==================================================================
.subckt ao21_cv CLK A1 A2 B1 Z VPWR VGND wi=0.42 wpu=3.0
Xout   CLK X Z VPWR VGND dstage wpu={wpu}
Xa1    X   A1  N1   VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
Xa2    N1  A2  F    VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
Xb1    X   B1  F    VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
Xfoot  F   CLK VGND VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
.ends

.subckt ao21_tw CLK A1 A2 B1 Z VPWR VGND wi=0.525 wpu=3.0
Xout   CLK X Z VPWR VGND dstage wpu={wpu}
Xa1    X   A1  N1   VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
Xa2    N1  A2  F    VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
Xb1    X   B1  F    VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
Xfoot  F   CLK VGND VGND sky130_fd_pr__nfet_01v8 w={wi} l=0.15
Xta1   A1  X   N1   VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xta2   A2  X   F    VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtb1   B1  X   F    VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* ==================================================================
* kit-like inverter
* ==================================================================
.subckt kinv A Y VPWR VGND
Xp     Y   A   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
Xn     Y   A   VGND VGND sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
.ends
