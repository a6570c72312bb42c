* the cell first, then another subcircuit with a device gated by X
.subckt otkeep_dand2_1 A B CLK VGND VNB VPB VPWR X
X2 VPWR X dyn VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.65
.ends
.subckt otkeep_dand2_1_other A X VPWR
X9 VPWR X dyn VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.65
.ends
