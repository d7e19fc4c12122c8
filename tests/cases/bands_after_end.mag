magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 252 63 309 153
<< end >>
<< pdiff >>
rect 50 272 107 375
<< end >>
