# run as: CELLS="zdg_inv_1 ..." magic -dnull -noconsole -rcfile <sky130A.magicrc> block/stream.tcl, from the project's root

set root [file normalize [file join [file dirname [info script]] ..]]
set out $root/build/block
set design zdg_core
set cells $::env(CELLS)

# cells are written back exactly as drawn
gds readonly true
gds rescale false
foreach cell $cells {
    gds read $root/build/gds/$cell.gds
}

lef read $out/zipdelaygen.tlef
def read $out/$design.def
load $design
select top cell
gds write $out/$design.gds
quit -noprompt
