* clocked inverter, data devices next to the rails, widths from leaf/sizes.tcl
.subckt cinv A CLK CLKN Y VPWR VGND VPB VNB
XNC Y CLK XN VNB sky130_fd_pr__nfet_01v8_lvt w=$sizes(nmos_width) l=$sizes(length)
XNA XN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=$sizes(nmos_width) l=$sizes(length)
XPA1 X A VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XPA2 X A VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XPA3 X A VPWR VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XPC1 Y CLKN X VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XPC2 Y CLKN X VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
XPC3 Y CLKN X VPB sky130_fd_pr__pfet_01v8 w=$sizes(cinv_pmos_width) l=$sizes(length)
.ends
