magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 0 0 100 54
rect 300 0 400 54
<< polycont >>
rect 10 10 44 44
rect 310 10 344 44
<< locali >>
rect 10 0 44 120
rect 310 0 344 120
<< viali >>
rect 10 80 44 114
rect 310 80 344 114
<< metal1 >>
rect 0 74 60 214
rect 300 74 360 214
<< via1 >>
rect 4 156 56 208
rect 304 156 356 208
<< metal2 >>
rect 0 150 360 214
<< labels >>
flabel locali 27 50 27 50 0 FreeSans 80 0 0 0 E[0]
<< end >>
