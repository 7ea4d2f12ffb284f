* review2: and2/or2 twin and partner, written from architecture.md section 3
* (A above B above foot; twin of A from A to node N, twin of B from B to F;
*  or2: A and B in parallel from X to F, both twins end on F).  Sizes as dbuf.
.subckt r_and2_tw CLK A B Z VPWR VGND VPB VNB kw=0.525
Xp X CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xk X Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
Xu Z X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15
Xd Z X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xa X A N VNB sky130_fd_pr__nfet_01v8 w={kw} l=0.15
Xb N B F VNB sky130_fd_pr__nfet_01v8 w={kw} l=0.15
Xf F CLK VGND VNB sky130_fd_pr__nfet_01v8 w={kw} l=0.15
Xta A X N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtb B X F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt r_and2_cv CLK A B Z VPWR VGND VPB VNB
Xp X CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xk X Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
Xu Z X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15
Xd Z X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xa X A N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb N B F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xf F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt r_or2_tw CLK A B Z VPWR VGND VPB VNB kw=0.525
Xp X CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xk X Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
Xu Z X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15
Xd Z X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xa X A F VNB sky130_fd_pr__nfet_01v8 w={kw} l=0.15
Xb X B F VNB sky130_fd_pr__nfet_01v8 w={kw} l=0.15
Xf F CLK VGND VNB sky130_fd_pr__nfet_01v8 w={kw} l=0.15
Xta A X F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtb B X F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt r_or2_cv CLK A B Z VPWR VGND VPB VNB
Xp X CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xk X Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
Xu Z X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15
Xd Z X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xa X A F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb X B F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xf F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
* ao21: A1 above A2 from X to F, B1 from X to F; twins A1->N, A2->F, B1->F
.subckt r_ao21_tw CLK A1 A2 B1 Z VPWR VGND VPB VNB kw=0.525
Xp X CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xk X Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
Xu Z X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15
Xd Z X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xa1 X A1 N VNB sky130_fd_pr__nfet_01v8 w={kw} l=0.15
Xa2 N A2 F VNB sky130_fd_pr__nfet_01v8 w={kw} l=0.15
Xb1 X B1 F VNB sky130_fd_pr__nfet_01v8 w={kw} l=0.15
Xf F CLK VGND VNB sky130_fd_pr__nfet_01v8 w={kw} l=0.15
Xta1 A1 X N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xta2 A2 X F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtb1 B1 X F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt r_ao21_cv CLK A1 A2 B1 Z VPWR VGND VPB VNB
Xp X CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xk X Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
Xu Z X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15
Xd Z X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xa1 X A1 N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xa2 N A2 F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb1 X B1 F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xf F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
