kind = "cells"
include = ["char_limits.toml"]

[spice]
options = "gmin=1e-18"

[library]
cells = [
    "zdg_inv_1",
    "zdg_tap_1",
    "zdg_fill_1",
]
verilog = "verilog/{cell}.v"

[[bench]]
name = "vm_inv_1"
deck = "benches/vm_inv_1.sp"
