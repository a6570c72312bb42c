* otkeep_dor4_1, extracted by Magic
.subckt otkeep_dor4_1 A B C CLK D VGND VNB VPB VPWR X
X0 dyn C foot VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X1 foot D dyn VNB sky130_fd_pr__nfet_01v8 ad=0.16565 pd=1.28 as=0.0651 ps=0.73 w=0.42 l=0.15
X2 dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1912 pd=1.55 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 dyn A foot VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.1218 ps=1.42 w=0.42 l=0.15
X4 VGND CLK foot VNB sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.16565 ps=1.28 w=0.65 l=0.15
X5 VPWR X kmid VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1765 pd=1.365 as=0.1 ps=1.2 w=0.84 l=0.15
X9 kmid VGND dyn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.1912 ps=1.55
+ w=0.84 l=0.65
X6 foot B dyn VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X7 X dyn VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.29 pd=2.58 as=0.1765 ps=1.365 w=1 l=0.15
X8 X dyn VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw6 A dyn 2.337e-17
Cw42 VGND dyn 1.0525e-16
Cw56 X dyn 2.4109e-16
.ends otkeep_dor4_1
