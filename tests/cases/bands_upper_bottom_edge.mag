magic
tech sky130A
magscale 1 2
timestamp 0
<< nsubdiffcont >>
rect 29 272 63 306
<< end >>
