source [file join $root char char.tcl]

set scratch [file join $root build test_char seq_deck]
file delete -force $scratch
set netlist [extracted zdg_dfc2_1]
set options [toml::get [toml::read [file join $root signoff zipdelaygen.toml]] spice options]
set corners [toml::get [toml::read [file join $root signoff zipdelaygen.limits.toml]] corner]
set cell [cells::get zdg_dfc2_1]
set pins [sequential::pins zdg_dfc2_1 $cell]

# leakage decks of the characteriser at both corners
set saved [list $char::grids $sequential::points]
set sequential::points {0}
set jobs [dict create]
try {
    dict set char::grids tt_027C_0v50 slews {55}
    dict set char::grids tt_027C_0v50 loads {4}
    dict set char::grids ss_n40C_0v50 slews {3500}
    dict set char::grids ss_n40C_0v50 loads {4}
    foreach corner $corners {
        set name [dict get $corner name]
        dict set jobs leakage_$name [sequential::deck zdg_dfc2_1 $cell $corner [ngspice::header $corner $options $env(PDK_ROOT)] \
            $netlist [file join $scratch leakage_$name] {leakage}]
    }
    ngspice::run [lmap job [dict values $jobs] {dict get $job deck}] 2
} finally {
    lassign $saved char::grids sequential::points
}

proc values_of {job} {
    return [ngspice::measurements [file rootname [dict get $job deck]].log [dict get $job names]]
}

# Second simulation of leakage: the two states of each corner that differ
# most, by the operating point with the latches set through nodesets, and
# read at the sources of VPWR and VPB with the rails moved down by VDD
set second {}
foreach corner $corners {
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set job [dict get $jobs leakage_$name]
    set leakage [sequential::leakage_figures test $pins [values_of $job] [dict get $job deck] $vdd]
    set ordered [lsort -real -stride 2 -index 1 $leakage]
    set states [list [lindex $ordered 0] [lindex $ordered end-1]]
    dict set second $name states $states
    dict set second $name liberty [list [lindex $ordered 1] [lindex $ordered end]]
    set lines [list "* zdg_dfc2_1 leakage of two states from the operating point" [string trimright [ngspice::header $corner $options $env(PDK_ROOT)]]]
    lappend lines ".include $netlist"
    set nodesets {}
    foreach levels $states k {0 1} {
        lassign $levels clock data stored
        set shift [expr {-$vdd}]
        lappend lines "vpwr$k vpwr$k 0 0" "vpb$k vpb$k 0 0" "vgnd$k vgnd$k 0 $shift" "vnb$k vnb$k 0 $shift"
        lappend lines "vclk$k clk$k 0 [expr {$clock * $vdd + $shift}]" "vd$k d$k 0 [expr {$data * $vdd + $shift}]"
        lappend lines "x$k clk$k d$k vgnd$k vnb$k vpb$k vpwr$k q$k zdg_dfc2_1"
        set master [expr {$clock ? $stored : $data}]
        foreach {node level} [list q$k $stored x$k.dfc20_s [expr {!$stored}] x$k.x [expr {!$master}] x$k.dfc20_xb $master] {
            lappend nodesets "v($node)=[expr {$level * $vdd + $shift}]"
        }
    }
    lappend lines ".nodeset [join $nodesets { }]" ".control" "op"
    foreach levels $states k {0 1} {
        lassign $levels clock data stored
        lappend lines "let power_$k = -(i(vpwr$k) + i(vpb$k)) * $vdd - i(vclk$k) * [expr {$clock * $vdd}] - i(vd$k) * [expr {$data * $vdd}]"
        lappend lines "let level_$k = v(q$k) + $vdd" "print power_$k" "print level_$k"
    }
    lappend lines ".endc" ".end"
    dict set second $name deck [write_deck [file join $scratch operating_$name operating.spice] $lines]
}

ngspice::run [lmap name [dict keys $second] {dict get $second $name deck}] 2

foreach name [dict keys $second] {
    set vdd [dict get [corner_named $name] vdd]
    set operating [ngspice::measurements [file rootname [dict get $second $name deck]].log {power_0 power_1 level_0 level_1}]
    check "$name leakage states differ by over 10 %" {
        lassign [dict get $second $name liberty] low high
        expr {$high > 1.1 * $low}
    } 1
    foreach levels [dict get $second $name states] liberty [dict get $second $name liberty] k {0 1} {
        set text [sequential::levels_text $pins $levels]
        check "$name operating point holds Q with $text" {
            expr {abs([dict get $operating level_$k] - [lindex $levels 2] * $vdd) < 0.1 * $vdd}
        } 1
        near "$name leakage with $text against the operating point" {set liberty} \
            [expr {[dict get $operating power_$k] * 1e12}] 0.03
    }
}
