magic
tech sky130A
timestamp 0
<< ndiff >>
rect 32 32 76 76
<< end >>
