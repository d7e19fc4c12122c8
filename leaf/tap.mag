magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 27 63 65 145
<< nsubdiff >>
rect 27 272 65 354
<< psubdiffcont >>
rect 29 87 63 121
<< nsubdiffcont >>
rect 29 296 63 330
<< locali >>
rect 29 0 63 137
rect 29 280 63 476
<< end >>
