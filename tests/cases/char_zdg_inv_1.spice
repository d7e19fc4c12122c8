* zdg_inv_1 schematic for characteriser runs before extraction exists
.subckt zdg_inv_1 A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.225
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.225
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.225
.ends
