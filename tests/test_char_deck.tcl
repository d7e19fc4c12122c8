source [file join $root char char.tcl]

set cases [file join $root tests cases]
set scratch [file join $root build test_char deck]
file delete -force $scratch

# the schematic of zdg_inv_1 as gen/netlist.tcl writes it
exec tclsh [file join $root gen netlist.tcl] zdg_inv_1
set schematic [file join $root build cells zdg_inv_1.spice]

# one table point at tt, a single ngspice run
set corner [lindex [toml::get [toml::read [file join $cases char_limits.toml]] corner] 0]
set saved $char::grids
dict set char::grids tt_027C_0v50 {slews {18} loads {2} settle {rise 250 fall 30}}
set header [ngspice::header $corner gmin=1e-18 $env(PDK_ROOT)]
set cell [cells::get zdg_inv_1]
set job [char::deck zdg_inv_1 $cell $corner $header $schematic $scratch]
ngspice::run [list [dict get $job deck]] 1
set figures [char::figures zdg_inv_1 $cell $corner $job]
set arc [lindex [dict get $figures timing] 0]
set char::grids $saved

# second simulation: both edges in one plain transient with .meas, the input
# ramp 30 ns from 0 to 100 % (18 ns from 20 to 80 %), 2 fF on each output
set second [file join $root build test_char second]
file delete -force $second
file mkdir $second
set channel [open [file join $second second.spice] w]
puts $channel "* zdg_inv_1, second simulation of one table point"
puts -nonewline $channel $header
puts $channel ".include $schematic"
puts $channel "vdd vdd 0 0.5"
puts $channel "vfall afall 0 pwl(0 0.5 30n 0.5 60n 0)"
puts $channel "vrise arise 0 pwl(0 0 30n 0 60n 0.5)"
puts $channel "xrise afall 0 0 vdd vdd yrise zdg_inv_1"
puts $channel "xfall arise 0 0 vdd vdd yfall zdg_inv_1"
puts $channel "crise yrise 0 2f"
puts $channel "cfall yfall 0 2f"
puts $channel ".tran 0.1n 1.2u"
puts $channel ".meas tran rise_delay trig v(afall) val=0.25 fall=1 targ v(yrise) val=0.25 rise=1"
puts $channel ".meas tran fall_delay trig v(arise) val=0.25 rise=1 targ v(yfall) val=0.25 fall=1"
puts $channel ".meas tran rise_slew trig v(yrise) val=0.1 rise=1 targ v(yrise) val=0.4 rise=1"
puts $channel ".meas tran fall_slew trig v(yfall) val=0.4 fall=1 targ v(yfall) val=0.1 fall=1"
puts $channel ".end"
close $channel
ngspice::run [list [file join $second second.spice]] 1
set plain [ngspice::measurements [file join $second second.log] {rise_delay fall_delay rise_slew fall_slew}]

check "one solver thread" {
    string trim [read [set channel [open [file join $scratch .spiceinit]]]][close $channel]
} "set num_threads=1"
check "slow rise, fast fall" {
    expr {[lindex [dict get $arc cell_rise] 0 0] > 3 * [lindex [dict get $arc cell_fall] 0 0]}
} 1
foreach {table name} {cell_rise rise_delay cell_fall fall_delay rise_transition rise_slew fall_transition fall_slew} {
    near "$table against the second simulation" {lindex [dict get $arc $table] 0 0} \
        [expr {[dict get $plain $name] * 1e9}] 0.02
}
near "pin capacitance, fF" {dict get $figures inputs A rise_capacitance} 2.02 0.1
near "leakage with A low, pW" {lindex [dict get $figures leakage] 1} 0.088 0.1
check "rise plus fall energy above nothing" {
    expr {[lindex [dict get $arc rise_power] 0 0] + [lindex [dict get $arc fall_power] 0 0] > 0}
} 1
