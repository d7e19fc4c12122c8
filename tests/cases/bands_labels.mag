magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 1352 1784
<< nwell >>
rect -38 236 130 514
<< psubdiff >>
rect 27 63 65 145
<< metal1 >>
rect 0 -48 92 48
<< labels >>
flabel metal1 0 -48 92 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
rlabel nwell s 0 456 92 476 0 VPB
<< properties >>
string FIXED_BBOX 0 0 92 476
string LEFclass CORE WELLTAP
string MASKHINTS_NSDM
<< end >>
