magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 252 63 252 153
<< end >>
