* a two-input cell with its keeper, the shape of an extracted netlist
.subckt otkeep_dand2_1 A B CLK VGND VNB VPB VPWR X
X0 dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 n1 A dyn VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 VPWR X dyn VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.65
X3 foot B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 VGND CLK foot VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 X dyn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X6 X dyn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 A X 1.04e-18
.ends
