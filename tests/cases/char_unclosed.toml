kind = "cells"

[library]
cells = ["zdg_inv_1",
    "zdg_tap_1"
