source [file join $root char char.tcl]

set cases [file join $root tests cases]
set scratch [file join $root build test_char deck]
file delete -force $scratch

# one table point of the hand schematic at tt, a single ngspice run
set corner [lindex [toml::get [toml::read [file join $cases char_limits.toml]] corner] 0]
set saved $char::grids
dict set char::grids tt_027C_0v50 {slews {18} loads {2} settle {rise 250 fall 30}}
set header [ngspice::header $corner gmin=1e-18 $env(PDK_ROOT)]
set cell [cells::get zdg_inv_1]
set job [char::deck zdg_inv_1 $cell $corner $header [file join $cases char_zdg_inv_1.spice] $scratch]
ngspice::run [list [dict get $job deck]] 1
set figures [char::figures zdg_inv_1 $cell $corner $job]
set arc [lindex [dict get $figures timing] 0]
set char::grids $saved

set channel [open [file join $scratch .spiceinit] r]
set spiceinit [string trim [read $channel]]
close $channel
check "one solver thread" {set spiceinit} "set num_threads=1"
check "slow rise, fast fall" {
    expr {[lindex [dict get $arc cell_rise] 0 0] > 3 * [lindex [dict get $arc cell_fall] 0 0]}
} 1
near "fall delay, ns" {lindex [dict get $arc cell_fall] 0 0} 20.0 0.1
near "rise slew, ns" {lindex [dict get $arc rise_transition] 0 0} 91.3 0.1
near "pin capacitance, fF" {dict get $figures inputs A rise_capacitance} 2.02 0.1
near "leakage with A low, pW" {lindex [dict get $figures leakage] 1} 0.088 0.1
check "rise plus fall energy above nothing" {
    expr {[lindex [dict get $arc rise_power] 0 0] + [lindex [dict get $arc fall_power] 0 0] > 0}
} 1
