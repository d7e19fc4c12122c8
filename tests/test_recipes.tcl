source [file join $root gen recipes.tcl]

# ports follow the drive
check "dcdly_1 from the family" {dict get [dcdly_recipe 1] ports} {A {E[0]} VGND VNB VPB VPWR Y}
check "dcdly_4 ports" {dict get [dcdly_recipe 4] ports} {A {E[0]} {E[1]} {E[2]} {E[3]} VGND VNB VPB VPWR Y}
check "dcdly widths in sites" {lmap drive {1 2 4} {dict get [dcdly_recipe $drive] sites}} {18 31 57}
check "one enable for each finger" {dict get [dcdly_recipe 4] enables} {{E[0]} {E[1]} {E[2]} {E[3]}}
check "finger 2 of dcdly_4" {lrange [dict get [dcdly_recipe 4] leaves] 4 5} \
    {{inv 26 {A {E[2]} Y EN2}} {cinv 31 {CLK {E[2]} CLKN EN2}}}
check "only a wider cell stacks A up to met2" {
    lmap drive {1 2} {llength [lsearch -all -index 0 [dict get [dcdly_recipe $drive] wires] metal2]}
} {0 1}

# every pin on the li1 grid
proc on_grid {value origin pitch} {
    set steps [expr {($value - $origin) / $pitch}]
    return [expr {abs($steps - round($steps)) < 1e-6 && $steps > -1e-6}]
}
set recipes_checked [dict merge $recipes [dict create zdg_dcdly_2 [dcdly_recipe 2] zdg_dcdly_4 [dcdly_recipe 4]]]
set off {}
dict for {cell recipe} $recipes_checked {
    dict for {pin place} [dict get $recipe pins] {
        lassign $place layer x y
        if {$layer ne "locali" || ![on_grid $x 0.23 0.46] || ![on_grid $y 0.17 0.34]} {
            lappend off "$cell $pin"
        }
    }
}
check "pins on the li1 grid" {set off} {}
check "grid test refuses a point off it" {list [on_grid 0.24 0.23 0.46] [on_grid 0.69 0.23 0.46]} {0 1}

# drives that make no cell
foreach drive {0 -1 1.5 x {}} {
    fails "drive '$drive'" {dcdly_recipe $drive} "dcdly drive*is not a whole number of fingers"
}

# the flop keeps its master-latch node as X
set flop [exec tclsh [file join $root gen netlist.tcl] zdg_dfc2_1]
set flop_text [read [set channel [open [file join $root build cells zdg_dfc2_1.spice]]]][close $channel]
check "flop devices" {llength [regexp -all -inline -line {^X\S+} $flop_text]} 48
check "X on eight drains and four gates" {
    regexp -all -line {^X\S+ (X \S+|\S+ X) } $flop_text
} 12
check "no prefixed X" {regexp {dfc20_X\M} $flop_text} 0
source [file join $root gen netlist.tcl]
set misnamed [dict replace $recipes zdg_dfc2_1 [dict replace [dict get $recipes zdg_dfc2_1] leaves {{dfc2 0 {XM X}}}]]
fails "a map naming no net of the leaf" {
    set recipes_kept $recipes
    set recipes $misnamed
    try {cell_netlist zdg_dfc2_1} finally {set recipes $recipes_kept}
} "zdg_dfc2_1: leaf dfc2 has no net XM"
check "a map naming a leaf port" {
    regexp -line {^Xinv0_N CLKN CLK } [cell_netlist zdg_clkinv_1]
} 1
