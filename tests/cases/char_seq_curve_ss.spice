* zdg_dfc2_1 stand-in whose CLK to Q grows with a known curve, ss-like
* time scale. While CLK is below 0.25 V the master M follows D through
* 1 pF, 10 us rising and 20 us falling. At the clock edge M is frozen, and
* R, which tracked M, regenerates as dx/dt = x (1 - x^2) / 15 us with
* x = 2 R / VDD - 1. Once |x| passes 0.9, Q moves to the sign of x through
* 1 pF and the load with an RC of 50 us / ln 2 rising and 30 us / ln 2
* falling; a keeper holds Q otherwise.
.subckt zdg_dfc2_1 CLK D VGND VNB VPB VPWR Q
bhigh high VGND v = 0.5 + 0.5 * tanh((v(CLK, VGND) - 0.25) * 20000)
rhigh high VGND 1g
bmaster VGND m i = (v(D, VGND) - v(m, VGND)) * (1 - v(high, VGND)) * (v(D, VGND) > v(m, VGND) ? 1e-07 : 5e-08)
cmaster m VGND 1p
rmaster m VGND 1e18
bx x VGND v = 2 * v(r, VGND) / v(VPWR, VGND) - 1
rx x VGND 1g
bregen VGND r i = (v(m, VGND) - v(r, VGND)) * 0.001 * (1 - v(high, VGND))
+ + 1e-12 * v(VPWR, VGND) / 2 * v(x, VGND) * (1 - v(x, VGND) * v(x, VGND)) / 1.5e-05 * v(high, VGND)
cregen r VGND 1p
rregen r VGND 1e18
bwhen when VGND v = v(high, VGND) * (0.5 + 0.5 * tanh((abs(v(x, VGND)) - 0.9) * 2000))
rwhen when VGND 1g
btarget target VGND v = v(when, VGND) * v(VPWR, VGND) * (0.5 + 0.5 * tanh(v(x, VGND) * 1000))
+ + (1 - v(when, VGND)) * v(VPWR, VGND) * (0.5 + 0.5 * tanh((v(Q, VGND) - v(VPWR, VGND) / 2) * 2000))
rtarget target VGND 1g
bq VGND Q i = (v(target, VGND) - v(Q, VGND)) / (v(target, VGND) > v(Q, VGND) ? 7.184736e+07 : 4.310842e+07)
cq Q VGND 1p
rq Q VGND 1e18
.ends
