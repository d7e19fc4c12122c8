* zdg_clkinv_1 as signoff extract wrote it from the first drawn layout, kept
* so that the tests simulate a netlist with junctions and wiring
.subckt zdg_clkinv_1 A CLK VGND VNB VPB VPWR Y
X0 VPWR A cinv1_x VPB sky130_fd_pr__pfet_01v8 ad=0.077 pd=0.83 as=0.077 ps=0.83 w=0.55 l=0.225
X1 cinv1_x clkn Y VPB sky130_fd_pr__pfet_01v8 ad=0.077 pd=0.83 as=0.077 ps=0.83 w=0.55 l=0.225
X2 cinv1_xn CLK Y VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1665 pd=1.19 as=0.12825 ps=1.47 w=0.45 l=0.225
X3 Y clkn cinv1_x VPB sky130_fd_pr__pfet_01v8 ad=0.077 pd=0.83 as=0.077 ps=0.83 w=0.55 l=0.225
X4 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.14678 pd=1.6 as=0.0721 ps=0.795 w=0.515 l=0.225
X5 VGND A cinv1_xn VNB sky130_fd_pr__nfet_01v8_lvt ad=0.12825 pd=1.47 as=0.1665 ps=1.19 w=0.45 l=0.225
X6 cinv1_x clkn Y VPB sky130_fd_pr__pfet_01v8 ad=0.077 pd=0.83 as=0.15675 ps=1.67 w=0.55 l=0.225
X7 VPWR CLK clkn VPB sky130_fd_pr__pfet_01v8 ad=0.0721 pd=0.795 as=0.0721 ps=0.795 w=0.515 l=0.225
X8 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.0721 pd=0.795 as=0.14678 ps=1.6 w=0.515 l=0.225
X9 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.12825 pd=1.47 as=0.12825 ps=1.47 w=0.45 l=0.225
X10 VPWR A cinv1_x VPB sky130_fd_pr__pfet_01v8 ad=0.15675 pd=1.67 as=0.077 ps=0.83 w=0.55 l=0.225
X11 cinv1_x A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.077 pd=0.83 as=0.077 ps=0.83 w=0.55 l=0.225
Cw0 A CLK 5.19e-18
Cw1 A VGND 4.411e-17
Cw2 A VNB 1.8157e-16
Cw3 A VPB 1.0553e-16
Cw4 A VPWR 5.631e-17
Cw5 A Y 3.02e-18
Cw6 A cinv1_x 5.319e-17
Cw7 A clkn 6.215e-17
Cw8 CLK VGND 7.386e-17
Cw9 CLK VNB 4.3126e-16
Cw10 CLK VPB 1.7655e-16
Cw11 CLK VPWR 8.371e-17
Cw12 CLK Y 3.742e-17
Cw13 CLK cinv1_x 3.7e-18
Cw14 CLK clkn 1.9956e-16
Cw15 VGND VNB 7.7318e-16
Cw16 VGND VPB 2.273e-17
Cw17 VGND VPWR 1.1643e-16
Cw18 VGND Y 7.881e-17
Cw19 VGND cinv1_x 1.807e-17
Cw20 VGND cinv1_xn 2.028e-17
Cw21 VGND clkn 2.0077e-16
Cw22 VNB VPB 1.06085e-15
Cw23 VNB VPWR 6.2585e-16
Cw24 VNB Y 3.7e-17
Cw25 VNB cinv1_x 8.48e-18
Cw26 VNB clkn 1.432e-16
Cw27 VPB VPWR 2.2316e-16
Cw28 VPB Y 2.009e-17
Cw29 VPB cinv1_x 2.825e-17
Cw30 VPB clkn 1.6819e-16
Cw31 VPWR Y 1.2505e-16
Cw32 VPWR cinv1_x 3.6359e-16
Cw33 VPWR clkn 1.8258e-16
Cw34 Y cinv1_x 1.2463e-16
Cw35 Y cinv1_xn 6.71e-18
Cw36 Y clkn 2.4473e-16
Cw37 cinv1_x cinv1_xn 1.76e-18
Cw38 cinv1_x clkn 6.511e-17
Cw39 cinv1_xn clkn 6.04e-18
.ends zdg_clkinv_1
