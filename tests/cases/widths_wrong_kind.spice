* inverter whose nMOS takes the channel length as its width
.subckt inv A Y VPWR VGND VPB VNB
XN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=$sizes(length) l=$sizes(length)
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(pmos_width) l=$sizes(length)
.ends
