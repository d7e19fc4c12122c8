* stand-in cells with known thresholds at vdd = 0.5 V
.subckt standin_inv A VGND VNB VPB VPWR Y
B1 Y VGND V = v(VPWR, VGND) / (1 + exp((v(A, VGND) - 0.20) / 0.01))
.ends standin_inv

.subckt standin_buf A VGND VNB VPB VPWR X
B1 X VGND V = v(VPWR, VGND) / (1 + exp(-(v(A, VGND) - 0.32) / 0.01))
.ends standin_buf

.subckt standin_gated A E VGND VNB VPB VPWR Y
B1 Y VGND V = v(E, VGND) > 0.25 ? v(VPWR, VGND) / (1 + exp((v(A, VGND) - 0.20) / 0.01)) : 0
.ends standin_gated

.subckt standin_bump A VGND VNB VPB VPWR Y
B1 Y VGND V = 0.4 * exp(-((v(A, VGND) - 0.25) / 0.05) ^ 2)
.ends standin_bump
