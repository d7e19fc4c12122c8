magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 -48 92 48
<< labels >>
flabel metal1 0 -48 92 48 0 FreeSans 160 0 0 0
<< end >>
