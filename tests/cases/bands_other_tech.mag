magic
tech nokit
magscale 1 2
timestamp 0
<< ndiff >>
rect 252 63 309 153
<< end >>
