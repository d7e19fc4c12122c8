magic
tech sky130A
magscale 1 2
timestamp 0
<< nsubdiff >>
rect 27 272 65 382
<< end >>
