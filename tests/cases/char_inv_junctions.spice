* zdg_inv_1 with the junction areas and perimeters of its drawn diffusions,
* which the schematic leaves out; a pfet diffusion between two fingers is
* shared, so each side takes half of it
.subckt zdg_inv_1 A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.225 ad=0.12825 as=0.12825 pd=1.47 ps=1.47
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225 ad=0.0721 as=0.146775 pd=0.795 ps=1.6
XP2 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225 ad=0.0721 as=0.0721 pd=0.795 ps=0.795
XP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.515 l=0.225 ad=0.0721 as=0.146775 pd=0.795 ps=1.6
.ends zdg_inv_1
