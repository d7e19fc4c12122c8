# run as: CELLS="zdg_inv_1 ..." openroad -exit -no_init block/flow.tcl, from the project's root after make views and the technology LEF

set root [file normalize [file join [file dirname [info script]] ..]]
set out $root/build/block
source $root/block/taps.tcl

set design zdg_core
set cells $::env(CELLS)
set tap zdg_tap_1
set fill zdg_fill_1
set rows 3
set pitch 60
set spans 2
set margin_sites 10
set margin_rows 2

set_thread_count 1

# design
read_lef $out/zipdelaygen.tlef
foreach cell $cells {
    read_lef $root/build/lef/$cell.lef
}
read_verilog $root/block/core.v
link_design $design

set db [ord::get_db]
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set tap_master [$db findMaster $tap]
set site [$tap_master getSite]
set site_width [expr {[$site getWidth] / double($dbu)}]
set row_height [expr {[$site getHeight] / double($dbu)}]

# every placed cell must fit a gap between two taps
set widths {}
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set width [$master getWidth]
    set step [$site getWidth]
    lappend widths [$master getName] [expr {$width % $step ? double($width) / $step : $width / $step}]
}
taps::fits $widths $pitch

# floorplan
set sites [expr {$spans * $pitch + 1}]
set core_x [expr {$margin_sites * $site_width}]
set core_y [expr {$margin_rows * $row_height}]
set core_w [expr {$sites * $site_width}]
set core_h [expr {$rows * $row_height}]
initialize_floorplan -site unitzdg \
    -die_area [list 0 0 [expr {2 * $core_x + $core_w}] [expr {2 * $core_y + $core_h}]] \
    -core_area [list $core_x $core_y [expr {$core_x + $core_w}] [expr {$core_y + $core_h}]]

# the kit's routing pitches, with li1 on the site grid
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# taps at a fixed pitch in every row; tapcell halves its distance in the first and last rows
set row_index 0
foreach row [$block getRows] {
    if {[$row getSiteCount] != $sites} {
        error "row [$row getName] has [$row getSiteCount] sites, not $sites"
    }
    lassign [$row getOrigin] x y
    foreach index [taps::sites $sites $pitch] {
        set inst [odb::dbInst_create $block $tap_master tap_${row_index}_$index]
        $inst setOrient [$row getOrient]
        $inst setLocation [expr {$x + $index * [$site getWidth]}] $y
        $inst setPlacementStatus FIRM
    }
    incr row_index
}
if {$row_index != $rows} {
    error "the floorplan has $row_index rows, not $rows"
}

# supply
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4

# straps over the tap columns, where no cell has wires
set strap 0.46
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width $strap -offset 0 \
    -pitch [expr {2 * $pitch * $site_width}] -spacing [expr {$pitch * $site_width - $strap}]
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# pins and placement
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
detailed_placement
optimize_mirroring
check_placement -verbose

# routing
set_routing_layers -signal met1-met4
global_route
file delete -force $out/route_drc.rpt
detailed_route -output_drc $out/route_drc.rpt -verbose 0
if {![file exists $out/route_drc.rpt] || [file size $out/route_drc.rpt] > 0} {
    error "the router left violations or wrote no report ($out/route_drc.rpt)"
}

# fill
filler_placement $fill
check_placement -verbose

report_design_area
report_wire_length -net * -detailed_route -summary

write_db $out/$design.odb
write_def $out/$design.def
write_verilog $out/$design.v
