magic
tech sky130A
magscale 1 2
timestamp 0
<< polycont >>
rect 48 192 82 226
<< end >>
