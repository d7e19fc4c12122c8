* nets of a clocked inverter with its output fed back to a gate, for the
* netlist readers only
.subckt nets_cinv A CLK VGND VNB VPB VPWR Y
XN1 Y CLK mid_n VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225
XN2 mid_n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225
XP1 mid_p A VPWR VPB sky130_fd_pr__pfet_01v8
+ w=0.55 l=0.225
XP2 Y CLKN mid_p VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.225
MK VGND Y KEEP VNB nmos_model w=1 l=1
C1 Y VGND 1f
.ends nets_cinv

.subckt nets_open A Y
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225
