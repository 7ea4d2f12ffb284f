* utd_maj3_tw_1: written by make cdl (python -m utd.schematic.export) from cells/utd_maj3_tw_1/utd_maj3_tw_1.py
.subckt utd_maj3_tw_1 CLK A B C Z VPWR VGND VPB VNB
Xprecharge X CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkeeper X Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
Xpullup Z X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=6.0 l=0.15
Xpulldown Z X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinput_a1 X A N1 VNB sky130_fd_pr__nfet_01v8 w=0.525 l=0.15
Xinput_b1 N1 B F1 VNB sky130_fd_pr__nfet_01v8 w=0.525 l=0.15
Xfoot1 F1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.525 l=0.15
Xinput_b2 X B N2 VNB sky130_fd_pr__nfet_01v8 w=0.525 l=0.15
Xinput_c2 N2 C F2 VNB sky130_fd_pr__nfet_01v8 w=0.525 l=0.15
Xfoot2 F2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.525 l=0.15
Xinput_c3 X C N3 VNB sky130_fd_pr__nfet_01v8 w=0.525 l=0.15
Xinput_a3 N3 A F3 VNB sky130_fd_pr__nfet_01v8 w=0.525 l=0.15
Xfoot3 F3 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.525 l=0.15
Xtwin_a1 A X N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtwin_b1 B X F1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtwin_b2 B X N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtwin_c2 C X F2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtwin_c3 C X N3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtwin_a3 A X F3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
