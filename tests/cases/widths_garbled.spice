* inverter cut in the middle of a device line
.subckt inv A Y VPWR VGND VPB VNB
XN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=$sizes(nmos_width) l=$sizes(length)
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(pmos_width) l=$si
zes(length)
.ends
