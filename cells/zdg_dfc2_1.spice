* zdg_dfc2_1, written by gen/netlist.tcl from gen/recipes.tcl and the leaf schematics
.subckt zdg_dfc2_1 CLK D VGND VNB VPB VPWR Q
Xdfc20_CKN_N dfc20_CKN CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225
Xdfc20_CKN_P1 dfc20_CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225
Xdfc20_CKN_P2 dfc20_CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225
Xdfc20_CKN_P3 dfc20_CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225
Xdfc20_CKP_N dfc20_CKP dfc20_CKN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225
Xdfc20_CKP_P1 dfc20_CKP dfc20_CKN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225
Xdfc20_CKP_P2 dfc20_CKP dfc20_CKN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225
Xdfc20_CKP_P3 dfc20_CKP dfc20_CKN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225
Xdfc20_M_NC X dfc20_CKN dfc20_M_XN VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225
Xdfc20_M_NA dfc20_M_XN D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225
Xdfc20_M_PA1 dfc20_M_X D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_M_PA2 dfc20_M_X D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_M_PA3 dfc20_M_X D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_M_PC1 X dfc20_CKP dfc20_M_X VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_M_PC2 X dfc20_CKP dfc20_M_X VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_M_PC3 X dfc20_CKP dfc20_M_X VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_XB_N dfc20_XB X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225
Xdfc20_XB_P1 dfc20_XB X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225
Xdfc20_XB_P2 dfc20_XB X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225
Xdfc20_XB_P3 dfc20_XB X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225
Xdfc20_MK_NC X dfc20_CKP dfc20_MK_XN VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225
Xdfc20_MK_NA dfc20_MK_XN dfc20_XB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225
Xdfc20_MK_PA1 dfc20_MK_X dfc20_XB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_MK_PA2 dfc20_MK_X dfc20_XB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_MK_PA3 dfc20_MK_X dfc20_XB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_MK_PC1 X dfc20_CKN dfc20_MK_X VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_MK_PC2 X dfc20_CKN dfc20_MK_X VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_MK_PC3 X dfc20_CKN dfc20_MK_X VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_S_NC dfc20_S dfc20_CKP dfc20_S_XN VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225
Xdfc20_S_NA dfc20_S_XN dfc20_XB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225
Xdfc20_S_PA1 dfc20_S_X dfc20_XB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_S_PA2 dfc20_S_X dfc20_XB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_S_PA3 dfc20_S_X dfc20_XB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_S_PC1 dfc20_S dfc20_CKN dfc20_S_X VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_S_PC2 dfc20_S dfc20_CKN dfc20_S_X VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_S_PC3 dfc20_S dfc20_CKN dfc20_S_X VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_Q_N Q dfc20_S VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225
Xdfc20_Q_P1 Q dfc20_S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225
Xdfc20_Q_P2 Q dfc20_S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225
Xdfc20_Q_P3 Q dfc20_S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225
Xdfc20_SK_NC dfc20_S dfc20_CKN dfc20_SK_XN VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225
Xdfc20_SK_NA dfc20_SK_XN Q VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225
Xdfc20_SK_PA1 dfc20_SK_X Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_SK_PA2 dfc20_SK_X Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_SK_PA3 dfc20_SK_X Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_SK_PC1 dfc20_S dfc20_CKP dfc20_SK_X VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_SK_PC2 dfc20_S dfc20_CKP dfc20_SK_X VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
Xdfc20_SK_PC3 dfc20_S dfc20_CKP dfc20_SK_X VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
.ends zdg_dfc2_1
