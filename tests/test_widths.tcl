source [file join $root gen widths.tcl]
source [file join $root gen mag.tcl]

set cases [file join $root tests cases]
set leaf_sizes [widths::sizes [file join $root leaf sizes.tcl]]

proc widths_case {name} {
    global cases leaf_sizes
    return [widths::check [file join $cases $name] $leaf_sizes]
}

# exit status and output of the widths script run on the given files
proc widths_script {args} {
    global root
    return [child tclsh [file join $root gen widths.tcl] {*}$args]
}

# the committed leaves
set leaves [lsort [glob -nocomplain -directory [file join $root leaf] *.spice]]
check "leaves found" {expr {[llength $leaves] > 0}} 1
foreach leaf $leaves {
    check "leaf [file tail $leaf] takes its widths from the sizes" {widths::check $leaf $leaf_sizes} {}
}
check "sizes read" {dict get $leaf_sizes cinv_pmos_width} 0.55
check "devices of the inverter" {
    lmap device [widths::devices [file join $root leaf inv.spice]] {lindex $device 0}
} {{inv.spice:3: XN} {inv.spice:4: XP1} {inv.spice:5: XP2} {inv.spice:6: XP3}}
check "parameters as written" {
    lindex [widths::devices [file join $root leaf inv.spice]] 0 1
} {w {$sizes(nmos_width)} l {$sizes(length)}}
check "leaf without devices" {widths::devices [file join $root leaf fill.spice]} {}

# slave nMOS of the flop narrowed in a copy of its leaf
set scratch [file join $root build test_widths]
file delete -force $scratch
file mkdir [file join $scratch leaf]
file copy [file join $root leaf dfc2.spice] [file join $root leaf dfc2.mag] [file join $scratch leaf]
check "slave nmos patch applies" {
    lindex [child patch -p1 -s -d $scratch -i [file join $cases widths_dfc2_slave_nmos.patch]] 0
} 0
check "narrowed slave nmos" {widths::check [file join $scratch leaf dfc2.spice] $leaf_sizes} \
    {{dfc2.spice:32: XS_NC: w=0.42 is not $sizes(KEY)} {dfc2.spice:33: XS_NA: w=0.42 is not $sizes(KEY)}}
check "layout narrowed alike" {
    expr {[lsearch [dict get [mag::read [file join $scratch leaf dfc2.mag]] rects nfetlvt] {2503 63 2548 147}] >= 0}
} 1
check "script on the narrowed flop" {widths_script [file join $scratch leaf dfc2.spice]} \
    [list 1 "dfc2.spice:32: XS_NC: w=0.42 is not \$sizes(KEY)\ndfc2.spice:33: XS_NA: w=0.42 is not \$sizes(KEY)"]

# parameters that do not name a key
check "literal length" {widths_case widths_literal_length.spice} \
    {{widths_literal_length.spice:3: XN: l=0.15 is not $sizes(KEY)}}
check "unknown key" {widths_case widths_unknown_key.spice} \
    {{widths_unknown_key.spice:4: XP1: w=$sizes(pmos_widht) names no key of leaf/sizes.tcl}}
check "length as a width" {widths_case widths_wrong_kind.spice} \
    {{widths_wrong_kind.spice:3: XN: w=$sizes(length) is no width}}
check "scaled key" {widths_case widths_expression.spice} \
    {{widths_expression.spice:4: XP1: w=2*$sizes(pmos_width) is not $sizes(KEY)}}
check "no width" {widths_case widths_no_width.spice} {{widths_no_width.spice:3: XN: no w=}}

# broken inputs
fails "garbled line" {widths_case widths_garbled.spice} "*widths_garbled.spice:5: unexpected line: zes(length)"
fails "multiplier" {widths_case widths_multiplier.spice} "*widths_multiplier.spice:4: XP1: unexpected parameter 'm=2'"
fails "no .ends" {widths_case widths_no_ends.spice} "*widths_no_ends.spice: no .ends"
fails "second subcircuit" {widths_case widths_two_subckt.spice} "*widths_two_subckt.spice:5: a second .subckt"
fails "missing leaf" {widths_case no_such_leaf.spice} "no schematic *no_such_leaf.spice"
fails "missing sizes" {widths::sizes [file join $cases no_such_sizes.tcl]} "no sizes file *no_such_sizes.tcl"
fails "garbled sizes" {widths::sizes [file join $cases widths_sizes_garbled.tcl]} "*widths_sizes_garbled.tcl: *"

# the script
check "script on every leaf" {
    lassign [widths_script {*}$leaves] code output
    list $code [string match "widths: * devices in [llength $leaves] leaves take w and l from leaf/sizes.tcl" $output]
} {0 1}
check "script without files" {lindex [widths_script] 0} 1
check "script on a missing file" {lindex [widths_script {*}$leaves [file join $cases no_such_leaf.spice]] 0} 1
check "script on a garbled file" {lindex [widths_script [file join $cases widths_garbled.spice]] 0} 1
check "script on a literal width" {lindex [widths_script [file join $cases widths_literal_length.spice]] 0} 1
