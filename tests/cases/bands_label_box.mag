magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 -48 92 48
<< labels >>
rlabel metal1 47 0 46 0 0 A
<< end >>
