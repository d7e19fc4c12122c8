* two subcircuits in one leaf
.subckt inv A Y VPWR VGND VPB VNB
XN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=$sizes(nmos_width) l=$sizes(length)
.ends
.subckt inv2 A Y VPWR VGND VPB VNB
.ends
