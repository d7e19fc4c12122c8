magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 27 63 65 145
<< end >>
