* utd_maj3_cv_1: written by make cdl (python -m utd.schematic.export) from cells/utd_maj3_cv_1/utd_maj3_cv_1.py
.subckt utd_maj3_cv_1 CLK A B C Z VPWR VGND VPB VNB
Xprecharge X CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkeeper X Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
Xpullup Z X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=6.0 l=0.15
Xpulldown Z X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinput_a1 X A N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinput_b1 N1 B F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinput_b2 X B N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinput_c2 N2 C F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinput_c3 X C N3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinput_a3 N3 A F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfoot F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
