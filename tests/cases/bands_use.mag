magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 252 63 309 153
use inv inv_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 92 476
<< end >>
