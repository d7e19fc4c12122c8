* zdg_dfc2_1 stand-in with known setup and hold: D reaches the master 40 ns
* late on a line, master and slave conduct on either side of CLK = 0.25 V
* through 1 ps, a comparator at 0.2 V keeps each latch through 1 Gohm, and
* Q follows the slave's comparator 50 ns late on a second line
.subckt zdg_dfc2_1 CLK D VGND VNB VPB VPWR Q
tdata D VGND late VGND z0=1k td=40n
rdata late VGND 1k
bmaster late m i = v(late,m) * (0.5 - 0.5 * tanh(2000 * (v(CLK,VGND) - 0.25)))
cmaster m VGND 1p
bmkeep mk VGND v = 0.25 + 0.25 * tanh(2000 * (v(m,VGND) - 0.2))
rmkeep mk m 1g
ebuffer mb VGND m VGND 1
bslave mb s i = v(mb,s) * (0.5 + 0.5 * tanh(2000 * (v(CLK,VGND) - 0.25)))
cslave s VGND 1p
bskeep sk VGND v = 0.25 + 0.25 * tanh(2000 * (v(s,VGND) - 0.2))
rskeep sk s 1g
tout sk VGND qd VGND z0=1k td=50n
rout qd VGND 1k
eout qe VGND qd VGND 1
rq qe Q 1k
rleak VPWR VGND 1g
rwell VPB VNB 1g
.ends
