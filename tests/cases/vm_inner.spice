* a stand-in latch whose master net X has a known threshold at vdd = 0.5 V
.subckt standin_latch CLK D VGND VNB VPB VPWR Q
B1 X VGND V = v(CLK, VGND) < 0.25 ? v(VPWR, VGND) / (1 + exp((v(D, VGND) - 0.22) / 0.01)) : 0
B2 Q VGND V = v(VPWR, VGND) - v(X, VGND)
.ends standin_latch
