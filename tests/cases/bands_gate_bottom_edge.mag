magic
tech sky130A
magscale 1 2
timestamp 0
<< polycont >>
rect 48 191 82 220
<< end >>
