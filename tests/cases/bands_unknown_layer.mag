magic
tech sky130A
magscale 1 2
timestamp 0
<< ndif >>
rect 252 63 309 153
<< end >>
