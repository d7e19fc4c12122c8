magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 252 63 309 153
<< labels >>
flabel metal9 0 0 10 10 0 FreeSans 160 0 0 0 A
<< end >>
