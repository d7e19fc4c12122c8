magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 0 100 200 154
<< locali >>
rect 10 0 44 60
<< labels >>
flabel locali 27 50 27 50 0 FreeSans 80 0 0 0 E[0]
<< end >>
