* zdg_dcdly_1 as signoff extract wrote it from the first drawn layout, kept
* so that the tests simulate a netlist with junctions and wiring
.subckt zdg_dcdly_1 A E[0] VGND VNB VPB VPWR Y
X0 VPWR A cinv1_x VPB sky130_fd_pr__pfet_01v8 ad=0.077 pd=0.83 as=0.077 ps=0.83 w=0.55 l=0.225
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.14678 pd=1.6 as=0.0721 ps=0.795 w=0.515 l=0.225
X2 cinv1_x en0 Y VPB sky130_fd_pr__pfet_01v8 ad=0.077 pd=0.83 as=0.077 ps=0.83 w=0.55 l=0.225
X3 cinv1_xn E[0] Y VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1665 pd=1.19 as=0.12825 ps=1.47 w=0.45 l=0.225
X4 VPWR A Y VPB sky130_fd_pr__pfet_01v8 ad=0.0721 pd=0.795 as=0.0721 ps=0.795 w=0.515 l=0.225
X5 Y en0 cinv1_x VPB sky130_fd_pr__pfet_01v8 ad=0.077 pd=0.83 as=0.077 ps=0.83 w=0.55 l=0.225
X6 en0 E[0] VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.14678 pd=1.6 as=0.0721 ps=0.795 w=0.515 l=0.225
X7 VGND A cinv1_xn VNB sky130_fd_pr__nfet_01v8_lvt ad=0.12825 pd=1.47 as=0.1665 ps=1.19 w=0.45 l=0.225
X8 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.0721 pd=0.795 as=0.14678 ps=1.6 w=0.515 l=0.225
X9 cinv1_x en0 Y VPB sky130_fd_pr__pfet_01v8 ad=0.077 pd=0.83 as=0.15675 ps=1.67 w=0.55 l=0.225
X10 VPWR E[0] en0 VPB sky130_fd_pr__pfet_01v8 ad=0.0721 pd=0.795 as=0.0721 ps=0.795 w=0.515 l=0.225
X11 en0 E[0] VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.0721 pd=0.795 as=0.14678 ps=1.6 w=0.515 l=0.225
X12 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.12825 pd=1.47 as=0.12825 ps=1.47 w=0.45 l=0.225
X13 en0 E[0] VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.12825 pd=1.47 as=0.12825 ps=1.47 w=0.45 l=0.225
X14 VPWR A cinv1_x VPB sky130_fd_pr__pfet_01v8 ad=0.15675 pd=1.67 as=0.077 ps=0.83 w=0.55 l=0.225
X15 cinv1_x A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.077 pd=0.83 as=0.077 ps=0.83 w=0.55 l=0.225
Cw0 A E[0] 5.36e-18
Cw1 A VGND 1.1581e-16
Cw2 A VNB 4.3153e-16
Cw3 A VPB 2.494e-16
Cw4 A VPWR 1.8316e-16
Cw5 A Y 1.8785e-16
Cw6 A cinv1_x 7.055e-17
Cw7 A en0 6.578e-17
Cw8 E[0] VGND 7.036e-17
Cw9 E[0] VNB 4.3113e-16
Cw10 E[0] VPB 1.7656e-16
Cw11 E[0] VPWR 8.371e-17
Cw12 E[0] Y 4.448e-17
Cw13 E[0] cinv1_x 3.7e-18
Cw14 E[0] en0 1.976e-16
Cw15 VGND VNB 1.02349e-15
Cw16 VGND VPB 1.895e-17
Cw17 VGND VPWR 6.4e-17
Cw18 VGND Y 7.6826e-16
Cw19 VGND cinv1_x 7.55e-18
Cw20 VGND cinv1_xn 1.591e-17
Cw21 VGND en0 1.275e-16
Cw22 VNB VPB 1.44449e-15
Cw23 VNB VPWR 7.7479e-16
Cw24 VNB Y 1.5475e-16
Cw25 VNB cinv1_x 3.69e-18
Cw26 VNB en0 1.3701e-16
Cw27 VPB VPWR 3.3286e-16
Cw28 VPB Y 5.636e-17
Cw29 VPB cinv1_x 2.825e-17
Cw30 VPB en0 1.6855e-16
Cw31 VPWR Y 3.5823e-16
Cw32 VPWR cinv1_x 3.6367e-16
Cw33 VPWR en0 1.8264e-16
Cw34 Y cinv1_x 1.3097e-16
Cw35 Y cinv1_xn 1.55e-17
Cw36 Y en0 3.7064e-16
Cw37 cinv1_x cinv1_xn 1.76e-18
Cw38 cinv1_x en0 6.511e-17
Cw39 cinv1_xn en0 3.22e-18
.ends zdg_dcdly_1
