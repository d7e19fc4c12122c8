magic
tech sky130A
magscale 1 2
timestamp 0
<< pdiff >>
rect 50 272 107 383
<< end >>
