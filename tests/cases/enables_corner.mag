magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 0 0 100 54
rect 100 54 200 108
<< polycont >>
rect 10 10 44 44
rect 150 64 184 98
<< locali >>
rect 10 0 44 60
<< labels >>
flabel locali 27 50 27 50 0 FreeSans 80 0 0 0 E[0]
<< end >>
