magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 0 0 100 54
rect 142 0 300 54
<< polycont >>
rect 10 10 44 44
rect 250 10 284 44
<< locali >>
rect 10 0 44 60
rect 250 0 284 60
<< labels >>
flabel locali 27 50 27 50 0 FreeSans 80 0 0 0 E[0]
<< end >>
