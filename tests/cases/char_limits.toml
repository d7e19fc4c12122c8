kind = "cells"
kit = "sky130"

# the two corners of the library
[[corner]]
name = "tt_027C_0v50"
process = "tt"
vdd = 0.5
temp = 27

[[corner]]
name = "ss_n40C_0v50"
process = "ss"
vdd = 0.5
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "vm_inv_1"
figure = "vm_inv_1.offset_pct"
min = -5
max = 5
stretch = true
corners = ["tt_027C_0v50"]
