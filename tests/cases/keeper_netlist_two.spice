* test input of tests/keeper.test: two pfets gated by X on dyn
.subckt otkeep_dand2_1_single_084_065 A B CLK VGND VNB VPB VPWR X
X0 dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1912 pd=1.55 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 n1 A dyn VNB sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.1885 ps=1.88 w=0.65 l=0.15
X2 VPWR X dyn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1765 pd=1.365 as=0.1912 ps=1.55 w=0.84 l=0.65
X3 foot B n1 VNB sky130_fd_pr__nfet_01v8 ad=0.12675 pd=1.04 as=0.10075 ps=0.96 w=0.65 l=0.15
X4 VGND CLK foot VNB sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.12675 ps=1.04 w=0.65 l=0.15
X5 VPWR X dyn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.29 pd=2.58 as=0.1765 ps=1.365 w=1 l=0.15
X6 X dyn VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw44 X dyn 2.9021e-16
.ends otkeep_dand2_1_single_084_065
