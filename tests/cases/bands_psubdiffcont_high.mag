magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiffcont >>
rect 29 120 63 154
<< end >>
