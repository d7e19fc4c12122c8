magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 0 0 200 54
<< polycont >>
rect 10 10 27 44
rect 27 10 44 44
<< locali >>
rect 10 0 44 60
<< labels >>
flabel locali 27 50 27 50 0 FreeSans 80 0 0 0 E[0]
<< end >>
