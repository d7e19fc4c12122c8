* zdg_clkinv_1, written by gen/netlist.tcl from gen/recipes.tcl and the leaf schematics
.subckt zdg_clkinv_1 A CLK VGND VNB VPB VPWR Y
Xinv0_N CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225
Xinv0_P1 CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225
Xinv0_P2 CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225
Xinv0_P3 CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225
Xcinv1_NC Y CLK cinv1_XN VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225
Xcinv1_NA cinv1_XN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225
Xcinv1_PA1 cinv1_X A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xcinv1_PA2 cinv1_X A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xcinv1_PA3 cinv1_X A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xcinv1_PC1 Y CLKN cinv1_X VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xcinv1_PC2 Y CLKN cinv1_X VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xcinv1_PC3 Y CLKN cinv1_X VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
.ends zdg_clkinv_1
