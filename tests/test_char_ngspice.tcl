source [file join $root char ngspice.tcl]
source [file join $root char toml.tcl]

set cases [file join $root tests cases]
set fixtures [file join $root tests fixtures]

# measurement reader
set output [file join $cases char_meas.out]
check "good measurements" {
    ngspice::measurements $output {delay_fall_0_0 charge_fall_0_0 leakage_0}
} {delay_fall_0_0 5.301980e-09 charge_fall_0_0 8.466120e-16 leakage_0 -1.761180e-13}
fails "missing name" {ngspice::measurements $output {delay_fall_0_0 slew_rise_1_0}} "measurement slew_rise_1_0 missing from deck *char_meas.spice"
fails "failed measurement" {ngspice::measurements $output {delay_rise_0_0}} "measurement delay_rise_0_0 failed in deck *char_meas.spice"
fails "garbled number" {ngspice::measurements $output {slew_rise_0_0}} "measurement slew_rise_0_0 of deck * is no number: 1.2.5e-08"
fails "nan" {ngspice::measurements $output {leakage_1}} "*is no number: nan"
fails "printed twice" {ngspice::measurements $output {supply_current}} "measurement supply_current printed 2 times in deck *char_meas.spice"
fails "empty output" {ngspice::measurements [file join $cases char_meas_empty.out] {leakage_0}} "measurement leakage_0 missing*"
fails "no output at all" {ngspice::measurements [file join $cases char_none.out] {leakage_0}} "no output of deck*"

# model header against what signoff writes
proc read_lines {path} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

# the fixtures are signoff's headers with the kit's path written as $PDK_ROOT
set corners [dict get [toml::read [file join $cases char_limits.toml]] corner]
foreach corner $corners {
    set name [dict get $corner name]
    set ours [split [string trimright [ngspice::header $corner gmin=1e-18 {$PDK_ROOT}] \n] \n]
    set theirs [read_lines [file join $fixtures signoff_header_$name.spice]]
    check "header line count $name" {llength $ours} [llength $theirs]
    set differing {}
    foreach a $ours b $theirs {
        if {$a ne $b} {
            lappend differing "{$a} {$b}"
        }
    }
    check "header lines $name" {set differing} {}
}

set mixed [dict create name odd process tt vdd 0.5 temp 27 res high cap typ]
fails "res high with cap typical" {ngspice::header $mixed "" {$PDK_ROOT}} "corner odd: no models for res = high with cap = typ"
