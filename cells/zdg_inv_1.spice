* zdg_inv_1, written by gen/netlist.tcl from gen/recipes.tcl and the leaf schematics
.subckt zdg_inv_1 A VGND VNB VPB VPWR Y
Xinv0_N Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225
Xinv0_P1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225
Xinv0_P2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225
Xinv0_P3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225
.ends zdg_inv_1
