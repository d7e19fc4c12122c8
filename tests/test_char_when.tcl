source [file join $root char char.tcl]

set scratch [file join $root build test_char when]
file delete -force $scratch
set netlist [extracted zdg_dcdly_1]
set options [toml::get [toml::read [file join $root signoff zipdelaygen.toml]] spice options]

# the slowest side state, picked at the middle point (1, 1) of 3 by 3 tables
set slow {{5 6 7} {6 7 8} {7 8 9}}
set fast {{4 5 6} {5 6 7} {6 7 8}}
check "slowest state listed first" {char::slowest test rise {1 1} [list !E $slow E $fast]} !E
check "slowest state listed last" {char::slowest test rise {1 1} [list E $fast !E $slow]} !E
check "one state" {char::slowest test fall {1 1} [list {} $fast]} {}
fails "a state as slow as the default at one point" {
    char::slowest "zdg_dcdly_1 at tt" rise {1 1} [list !E $slow E [lreplace $fast 2 2 {6 7 9}]]
} "zdg_dcdly_1 at tt: cell_rise with E is 9 ns at point 2_2, not faster than 9 ns with !E, *"
fails "a state slower than the default away from the middle" {
    char::slowest "zdg_dcdly_1 at tt" fall {1 1} [list !E $slow E [lreplace $fast 0 0 {4 6.5 6}]]
} "zdg_dcdly_1 at tt: cell_fall with E is 6.5 ns at point 0_1, not faster than 6 ns with !E, *"
near "a state just faster than the default" {
    llength [char::slowest test rise {1 1} [list !E $slow E [lreplace $fast 2 2 {6 7 8.999}]]]
} 1 0

# one table point at tt: slew 18 ns, 2 fF
set corner [lindex [toml::get [toml::read [file join $root signoff zipdelaygen.limits.toml]] corner] 0]
set vdd [dict get $corner vdd]
set header [ngspice::header $corner $options $env(PDK_ROOT)]
set saved $char::grids
dict set char::grids tt_027C_0v50 slews {18}
dict set char::grids tt_027C_0v50 loads {2}
set cell [cells::get zdg_dcdly_1]
set job [char::deck zdg_dcdly_1 $cell $corner $header $netlist [file join $scratch char]]

# second simulation: a plain transient of four cells, each edge with E[0]
# low and high, the input ramp 30 ns from 0 to 100 %, 2 fF on each output
set lines [list "* zdg_dcdly_1, delays with E\[0\] low and high from a plain transient" [string trimright $header]]
lappend lines ".include $netlist" "vdd vdd 0 $vdd" "ven en 0 $vdd"
lappend lines "vfall afall 0 pwl(0 $vdd 30n $vdd 60n 0)" "vrise arise 0 pwl(0 0 30n 0 60n $vdd)"
set names {}
foreach enable {0 1} {
    set level [expr {$enable ? "en" : "0"}]
    lappend lines "xrise$enable afall $level 0 0 vdd vdd yrise$enable zdg_dcdly_1" "crise$enable yrise$enable 0 2f"
    lappend lines "xfall$enable arise $level 0 0 vdd vdd yfall$enable zdg_dcdly_1" "cfall$enable yfall$enable 0 2f"
    lappend lines ".meas tran rise$enable trig v(afall) val=[expr {0.5 * $vdd}] fall=1 targ v(yrise$enable) val=[expr {0.5 * $vdd}] rise=1"
    lappend lines ".meas tran fall$enable trig v(arise) val=[expr {0.5 * $vdd}] rise=1 targ v(yfall$enable) val=[expr {0.5 * $vdd}] fall=1"
    lappend names rise$enable fall$enable
}
lappend lines ".tran 0.5n 600n" ".end"
set plain [file join $scratch plain plain.spice]
file mkdir [file dirname $plain]
set channel [open $plain w]
puts $channel [join $lines \n]
close $channel

try {
    ngspice::run [list [dict get $job deck] $plain] 2
    set figures [char::figures zdg_dcdly_1 $cell $corner $job]
} finally {
    set char::grids $saved
}
set second [ngspice::measurements [file rootname $plain].log $names]

set arcs [dict get $figures timing]
check "default arc, then one for each state" {
    lmap arc $arcs {expr {[dict exists $arc when] ? [dict get $arc when] : "default"}}
} {default {!E[0]} {E[0]}}
lassign $arcs default low high
foreach table {cell_rise rise_transition cell_fall fall_transition} {
    check "default $table is that of E\[0\] low" {dict get $default $table} [dict get $low $table]
}
check "energy only with a when" {lmap arc $arcs {dict exists $arc rise_power}} {0 1 1}
foreach edge {rise fall} {
    near "default cell_$edge against E\[0\] low in the plain transient" {lindex [dict get $default cell_$edge] 0 0} \
        [expr {[dict get $second ${edge}0] * 1e9}] 0.02
    near "cell_$edge with E\[0\] against E\[0\] high in the plain transient" {lindex [dict get $high cell_$edge] 0 0} \
        [expr {[dict get $second ${edge}1] * 1e9}] 0.02
}
check "E\[0\] capacitance from its own runs" {
    expr {[dict get $figures inputs E\[0\] rise_capacitance] > 1 && [dict get $figures inputs E\[0\] fall_capacitance] > 1}
} 1
