* zdg_tap_1, written by gen/netlist.tcl from gen/recipes.tcl and the leaf schematics
.subckt zdg_tap_1 VGND VPWR
.ends zdg_tap_1
