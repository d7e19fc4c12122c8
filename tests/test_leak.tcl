source [file join $root benches bench.tcl]

source [file join $root char toml.tcl]

set scratch [file join $root build test_leak]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the slow corner's models, written as char/ writes them
set slow [lindex [toml::get [toml::read [file join $root signoff zipdelaygen.limits.toml]] corner] 1]
check "slow corner's header" {dict get $slow name} ss_n40C_0v50
set slow_header [write_file [file join $scratch ss_header.spice] \
    [ngspice::header $slow gmin=1e-18 $env(PDK_ROOT)]]

# the bench on a netlist of one cell, started in folder; returns exit code and output
proc leak_run {cell netlist {header ""} {folder ""} {corner {SIGNOFF_RES typ SIGNOFF_CAP typ}}} {
    global root scratch
    if {$header eq ""} {
        set header [write_file [file join $scratch header.spice] ".option gmin=1e-18\n.param vdd=0.5\n"]
    }
    set run [file join $scratch run]
    file delete -force $run
    file mkdir $run
    set variables [dict merge [dict create SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST [write_file [file join $scratch cell.spice] $netlist] \
        SIGNOFF_DIR $run SIGNOFF_VDD 0.5] $corner]
    set here [pwd]
    cd [expr {$folder eq "" ? $root : $folder}]
    set result [bench_child $variables tclsh [file join $root benches leak.tcl] $cell]
    cd $here
    return $result
}

proc leak_pa {result} {
    lassign $result code output
    if {$code != 0} {
        error "bench exited with $code: $output"
    }
    if {![regexp -line {^leak_pa = (\S+)$} $output -> value]} {
        error "no leak_pa in: $output"
    }
    return $value
}

# shorts between the rails
set cell ".subckt shorted VGND VNB VPB VPWR\nR1 VPWR VGND %s\n.ends shorted\n"
near "short of 1 Gohm" {leak_pa [leak_run shorted [format $cell 1e9]]} [expr {0.5 / 1e9 * 1e12}] 1e-4
near "leak of 1e15 ohm" {leak_pa [leak_run shorted [format $cell 1e15]]} [expr {0.5 / 1e15 * 1e12}] 1e-4
set well ".subckt wells VGND VNB VPB VPWR\nR1 VPB VNB 1e12\n.ends wells\n"
near "well to well" {leak_pa [leak_run wells $well]} [expr {0.5 / 1e12 * 1e12}] 1e-4

# extracted tap and fill: no device, so no DC path from the supply; the
# fill's floating wells go to ground through 1e15 ohm and reach the rails
# only through capacitors
set tap ".subckt zdg_tap_1 VGND VPWR\nCw0 VGND VPWR 3.1744e-16\n.ends zdg_tap_1\n"
set fill [join {
    ".subckt zdg_fill_1 VGND VNB VPB VPWR"
    "Cw0 VGND VPWR 1.47e-17" "Cw1 VGND vnb_ 1.0947e-16" "Cw2 VGND vpb_ 7.91e-18"
    "Cw3 VPWR vnb_ 9.34e-17" "Cw4 VPWR vpb_ 2.398e-17" "Cw5 vnb_ vpb_ 1.4011e-16"
    "Rfloat0 vnb_ 0 1e15" "Rfloat1 vpb_ 0 1e15"
    ".ends zdg_fill_1"
} \n]\n
set project [file join $scratch project]
set layout [file join $project build mag zdg_tap_1.mag]
file mkdir [file dirname $layout]
set high {SIGNOFF_RES high SIGNOFF_CAP high}
file copy -force [file join $root tests cases tie_good.mag] $layout
set result [leak_run zdg_tap_1 $tap $slow_header $project $high]
check "tap, ties printed" {regexp -all -line {^tie_v(gnd|pwr)_ohm = } [lindex $result 1]} 2
near "tap, substrate tie at high resistance" {
    lindex [regexp -inline -line {^tie_vgnd_ohm = (\S+)$} [lindex $result 1]] 1
} [expr {840.0 + 17.0 * 1.0 / 0.2 + 23.0}] 1e-6
check "tap leakage" {leak_pa $result} 0
check "fill leakage" {leak_pa [leak_run zdg_fill_1 $fill $slow_header]} 0

# the fill with its nwell node on VPB: one 1e15 ohm to ground
near "fill with its well on VPB" {
    leak_pa [leak_run zdg_fill_1 [string map {vpb_ VPB} $fill] $slow_header]
} [expr {0.5 / 1e15 * 1e12}] 1e-4

# an open tie prints its sentinel for the tie row, and the leakage as well
file copy -force [file join $root tests cases tie_no_contact.mag] $layout
set result [leak_run zdg_tap_1 $tap "" $project]
check "open tie, bench itself runs" {lindex $result 0} 0
check "open tie, sentinel printed" {regexp -line {^tie_vgnd_ohm = 1e\+18$} [lindex $result 1]} 1
check "open tie, leakage still printed" {leak_pa $result} 0
check "open tie named" {regexp {substrate tie \(VGND\): open, no contact} [lindex $result 1]} 1

# the tap without its corner or its layout
file copy -force [file join $root tests cases tie_good.mag] $layout
set result [leak_run zdg_tap_1 $tap "" $project {SIGNOFF_CAP typ}]
check "tap without SIGNOFF_RES exits 1" {lindex $result 0} 1
check "tap without SIGNOFF_RES, no figure" {regexp -line {^(leak_pa|tie_)} [lindex $result 1]} 0
file delete $layout
set result [leak_run zdg_tap_1 $tap "" $project]
check "tap without layout exits 1" {lindex $result 0} 1
check "tap without layout, no leakage figure" {regexp -line {^leak_pa} [lindex $result 1]} 0

# failed simulations
set result [leak_run broken ".subckt broken VGND VPWR\nM1 VPWR VGND VGND VGND no_such_model\n.ends broken\n"]
check "ngspice error exits 1" {lindex $result 0} 1
check "ngspice error, no figure" {regexp -line {^leak_pa} [lindex $result 1]} 0
set result [leak_run other ".subckt other A VGND VPWR\nR1 A VGND 1e9\n.ends other\n"]
check "signal port refused" {lindex $result 0} 1
check "no subckt" {lindex [leak_run absent $tap] 0} 1

