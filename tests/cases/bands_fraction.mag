magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 252 63.5 309 153
<< end >>
