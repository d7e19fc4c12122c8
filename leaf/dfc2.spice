* C2MOS master-slave flip-flop, positive edge, widths from leaf/sizes.tcl
* the master latch node X holds the inverse of D
.subckt dfc2 D CLK Q VPWR VGND VPB VNB
XCKN_N CKN CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=$sizes(nmos_width) l=$sizes(length)
XCKN_P1 CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(pmos_width) l=$sizes(length)
XCKN_P2 CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(pmos_width) l=$sizes(length)
XCKN_P3 CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(pmos_width) l=$sizes(length)
XCKP_N CKP CKN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=$sizes(nmos_width) l=$sizes(length)
XCKP_P1 CKP CKN VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(pmos_width) l=$sizes(length)
XCKP_P2 CKP CKN VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(pmos_width) l=$sizes(length)
XCKP_P3 CKP CKN VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(pmos_width) l=$sizes(length)
XM_NC X CKN M_XN VNB sky130_fd_pr__nfet_01v8_lvt w=$sizes(nmos_width) l=$sizes(length)
XM_NA M_XN D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=$sizes(nmos_width) l=$sizes(length)
XM_PA1 M_X D VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XM_PA2 M_X D VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XM_PA3 M_X D VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XM_PC1 X CKP M_X VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XM_PC2 X CKP M_X VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XM_PC3 X CKP M_X VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XXB_N XB X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=$sizes(nmos_width) l=$sizes(length)
XXB_P1 XB X VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(pmos_width) l=$sizes(length)
XXB_P2 XB X VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(pmos_width) l=$sizes(length)
XXB_P3 XB X VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(pmos_width) l=$sizes(length)
XMK_NC X CKP MK_XN VNB sky130_fd_pr__nfet_01v8_lvt w=$sizes(nmos_width) l=$sizes(length)
XMK_NA MK_XN XB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=$sizes(nmos_width) l=$sizes(length)
XMK_PA1 MK_X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XMK_PA2 MK_X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XMK_PA3 MK_X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XMK_PC1 X CKN MK_X VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XMK_PC2 X CKN MK_X VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XMK_PC3 X CKN MK_X VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XS_NC S CKP S_XN VNB sky130_fd_pr__nfet_01v8_lvt w=$sizes(nmos_width) l=$sizes(length)
XS_NA S_XN XB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=$sizes(nmos_width) l=$sizes(length)
XS_PA1 S_X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XS_PA2 S_X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XS_PA3 S_X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XS_PC1 S CKN S_X VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XS_PC2 S CKN S_X VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XS_PC3 S CKN S_X VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XQ_N Q S VGND VNB sky130_fd_pr__nfet_01v8_lvt w=$sizes(nmos_width) l=$sizes(length)
XQ_P1 Q S VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(pmos_width) l=$sizes(length)
XQ_P2 Q S VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(pmos_width) l=$sizes(length)
XQ_P3 Q S VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(pmos_width) l=$sizes(length)
XSK_NC S CKN SK_XN VNB sky130_fd_pr__nfet_01v8_lvt w=$sizes(nmos_width) l=$sizes(length)
XSK_NA SK_XN Q VGND VNB sky130_fd_pr__nfet_01v8_lvt w=$sizes(nmos_width) l=$sizes(length)
XSK_PA1 SK_X Q VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XSK_PA2 SK_X Q VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XSK_PA3 SK_X Q VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XSK_PC1 S CKP SK_X VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XSK_PC2 S CKP SK_X VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XSK_PC3 S CKP SK_X VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
.ends
