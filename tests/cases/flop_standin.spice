* stand-in cells with known delays and supply currents at vdd = 0.5 V
* an inverter that switches at vdd/2 into 5 ns of RC
.subckt standin_inv A VGND VNB VPB VPWR Y
B1 YI VGND V = v(VPWR, VGND) / (1 + exp((v(A, VGND) - 0.25) / 0.005))
R1 YI Y 5e6
C1 Y VGND 1f
.ends standin_inv

* X follows !D while CLK is low, through 1 fF with 10 ns falling and 30 ns
* rising, and Q follows !X while CLK is high with 50 ns rising and 20 ns
* falling; VPWR draws 1 pA, 4 pA more with D high and 0.5 pA more with CLK high
.subckt standin_flop CLK D VGND VNB VPB VPWR Q
BX VGND X I = (v(VPWR, VGND) / (1 + exp((v(D, VGND) - 0.25) / 0.005)) - v(X, VGND))
+ / (1 + exp((v(CLK, VGND) - 0.25) / 0.005))
+ / (v(VPWR, VGND) / (1 + exp((v(D, VGND) - 0.25) / 0.005)) > v(X, VGND) ? 30e6 : 10e6)
CX X VGND 1f
RX X VGND 1e18
BQ VGND Q I = (v(VPWR, VGND) - v(X, VGND) - v(Q, VGND))
+ / (1 + exp(-(v(CLK, VGND) - 0.25) / 0.005))
+ / (v(VPWR, VGND) - v(X, VGND) > v(Q, VGND) ? 50e6 : 20e6)
CQ Q VGND 1f
RQ Q VGND 1e18
BS VPWR VGND I = 1e-12 + 4e-12 / (1 + exp(-(v(D, VGND) - 0.25) / 0.005))
+ + 0.5e-12 / (1 + exp(-(v(CLK, VGND) - 0.25) / 0.005))
.ends standin_flop

* the master works and Q never leaves 0
.subckt standin_stuck CLK D VGND VNB VPB VPWR Q
BX VGND X I = (v(VPWR, VGND) / (1 + exp((v(D, VGND) - 0.25) / 0.005)) - v(X, VGND))
+ / (1 + exp((v(CLK, VGND) - 0.25) / 0.005)) / 10e6
CX X VGND 1f
RX X VGND 1e18
RQ Q VGND 1e9
BS VPWR VGND I = 1e-12
.ends standin_stuck

* standin_flop whose supply current follows D through 100 ms of RC
.subckt standin_drift CLK D VGND VNB VPB VPWR Q
BX VGND X I = (v(VPWR, VGND) / (1 + exp((v(D, VGND) - 0.25) / 0.005)) - v(X, VGND))
+ / (1 + exp((v(CLK, VGND) - 0.25) / 0.005)) / 10e6
CX X VGND 1f
RX X VGND 1e18
BQ VGND Q I = (v(VPWR, VGND) - v(X, VGND) - v(Q, VGND))
+ / (1 + exp(-(v(CLK, VGND) - 0.25) / 0.005)) / 20e6
CQ Q VGND 1f
RQ Q VGND 1e18
BF VGND SLOW I = (v(D, VGND) - v(SLOW, VGND)) / 1e14
CF SLOW VGND 1f
BS VPWR VGND I = 1e-12 * (1 + v(SLOW, VGND))
.ends standin_drift

* the master node is called M, not X
.subckt standin_no_x CLK D VGND VNB VPB VPWR Q
BM VGND M I = (v(VPWR, VGND) / (1 + exp((v(D, VGND) - 0.25) / 0.005)) - v(M, VGND))
+ / (1 + exp((v(CLK, VGND) - 0.25) / 0.005)) / 10e6
CM M VGND 1f
RM M VGND 1e18
BQ VGND Q I = (v(VPWR, VGND) - v(M, VGND) - v(Q, VGND))
+ / (1 + exp(-(v(CLK, VGND) - 0.25) / 0.005)) / 20e6
CQ Q VGND 1f
RQ Q VGND 1e18
.ends standin_no_x

* a reset port that the bench does not know
.subckt standin_reset CLK D RESET VGND VNB VPB VPWR Q
BX VGND X I = (v(VPWR, VGND) / (1 + exp((v(D, VGND) - 0.25) / 0.005)) - v(X, VGND))
+ / (1 + exp((v(CLK, VGND) - 0.25) / 0.005)) / 10e6
CX X VGND 1f
RX X VGND 1e18
BQ VGND Q I = (v(VPWR, VGND) - v(X, VGND) - v(Q, VGND)) * (1 - v(RESET, VGND) / v(VPWR, VGND))
+ / (1 + exp(-(v(CLK, VGND) - 0.25) / 0.005)) / 20e6
CQ Q VGND 1f
RQ Q VGND 1e18
.ends standin_reset

* standin_flop whose Q leaks away in 10 ms once CLK falls
.subckt standin_leaky CLK D VGND VNB VPB VPWR Q
BX VGND X I = (v(VPWR, VGND) / (1 + exp((v(D, VGND) - 0.25) / 0.005)) - v(X, VGND))
+ / (1 + exp((v(CLK, VGND) - 0.25) / 0.005)) / 10e6
CX X VGND 1f
RX X VGND 1e18
BQ VGND Q I = (v(VPWR, VGND) - v(X, VGND) - v(Q, VGND))
+ / (1 + exp(-(v(CLK, VGND) - 0.25) / 0.005)) / 20e6
CQ Q VGND 1f
RQ Q VGND 1e13
BS VPWR VGND I = 1e-12
.ends standin_leaky
