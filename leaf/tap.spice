* well ties: the substrate and the nwell are tied to VGND and VPWR inside the cell
.subckt tap VPWR VGND
.ends
