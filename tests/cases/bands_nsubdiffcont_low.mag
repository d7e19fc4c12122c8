magic
tech sky130A
magscale 1 2
timestamp 0
<< nsubdiffcont >>
rect 29 271 63 305
<< end >>
