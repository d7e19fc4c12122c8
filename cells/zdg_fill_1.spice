* zdg_fill_1, written by gen/netlist.tcl from gen/recipes.tcl and the leaf schematics
.subckt zdg_fill_1 VGND VNB VPB VPWR
.ends zdg_fill_1
