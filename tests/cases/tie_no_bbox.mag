magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 236 92 514
<< psubdiff >>
rect 27 166 65 234
<< nsubdiff >>
rect 27 272 65 354
<< psubdiffcont >>
rect 29 183 63 217
<< nsubdiffcont >>
rect 29 296 63 330
<< locali >>
rect 0 -17 92 17
rect 26 17 66 230
rect 29 330 63 459
rect 0 459 92 493
<< viali >>
rect 29 -17 63 17
rect 29 459 63 493
<< metal1 >>
rect 0 -48 92 48
rect 0 428 92 524
<< properties >>
<< end >>
