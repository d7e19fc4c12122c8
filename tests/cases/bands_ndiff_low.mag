magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 252 62 309 153
<< end >>
