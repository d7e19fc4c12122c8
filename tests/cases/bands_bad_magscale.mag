magic
tech sky130A
magscale 1 0
timestamp 0
<< ndiff >>
rect 252 63 309 153
<< end >>
