source [file join $root benches bench.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] leak_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the bench on a netlist of one cell; returns exit code and output
proc leak_run {cell netlist {header ""} {folder ""}} {
    global root scratch env
    if {$header eq ""} {
        set header [write_file [file join $scratch header.spice] ".option gmin=1e-18\n.param vdd=0.5\n"]
    }
    set run [file join $scratch run]
    file delete -force $run
    file mkdir $run
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) [write_file [file join $scratch cell.spice] $netlist]
    set env(SIGNOFF_DIR) $run
    set env(SIGNOFF_VDD) 0.5
    set here [pwd]
    cd [expr {$folder eq "" ? $root : $folder}]
    set code 0
    if {[catch {exec tclsh [file join $root benches leak.tcl] $cell 2>@1} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    cd $here
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        unset env($name)
    }
    return [list $code $output]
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

# reader
set log [write_file [file join $scratch good.log] "No. of Data Rows : 1\nsupply_current = 5.000000e-10\n"]
check "reader" {bench::value $log supply_current} 5e-10
fails "reader, no output" {bench::value [file join $scratch none.log] supply_current} "no ngspice output *"
set log [write_file [file join $scratch empty.log] ""]
fails "reader, empty output" {bench::value $log supply_current} "*holds supply_current 0 times*"
set log [write_file [file join $scratch garbled.log] "supply_current = 5.0000#0e-10\n"]
fails "reader, garbled value" {bench::value $log supply_current} "supply_current in * is no number*"
set log [write_file [file join $scratch nan.log] "supply_current = nan\n"]
fails "reader, nan" {bench::value $log supply_current} "supply_current in * is no number*"
set log [write_file [file join $scratch twice.log] "supply_current = 1e-12\nsupply_current = 2e-12\n"]
fails "reader, printed twice" {bench::value $log supply_current} "*holds supply_current 2 times*"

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
set fixture [file join $root tests fixtures signoff_header_ss_n40C_0v50.spice]
set layout [file join $scratch project build mag zdg_tap_1.mag]
file mkdir [file dirname $layout]
file copy -force [file join $root tests cases tie_good.mag] $layout
set result [leak_run zdg_tap_1 $tap $fixture [file join $scratch project]]
check "tap, ties printed" {regexp -all -line {^tie_v(gnd|pwr)_ohm = } [lindex $result 1]} 2
check "tap leakage" {leak_pa $result} 0
check "fill leakage" {leak_pa [leak_run zdg_fill_1 $fill $fixture]} 0

# the fill with its nwell node on VPB: one 1e15 ohm to ground
near "fill with its well on VPB" {
    leak_pa [leak_run zdg_fill_1 [string map {vpb_ VPB} $fill] $fixture]
} [expr {0.5 / 1e15 * 1e12}] 1e-4

# an open tie prints its floor and withholds the leakage, before the simulation
file copy -force [file join $root tests cases tie_no_contact.mag] $layout
set result [leak_run zdg_tap_1 $tap "" [file join $scratch project]]
check "open tie, bench itself runs" {lindex $result 0} 0
check "open tie, floor printed" {regexp -line {^tie_vgnd_ohm = 1e\+18$} [lindex $result 1]} 1
check "open tie, no leakage figure" {regexp -line {^leak_pa} [lindex $result 1]} 0
check "open tie named" {regexp {substrate tie \(VGND\): open, no contact} [lindex $result 1]} 1
check "open tie, no simulation" {file exists [file join $scratch run leak.spice]} 0

file delete $layout
set result [leak_run zdg_tap_1 $tap "" [file join $scratch project]]
check "tap without layout exits 1" {lindex $result 0} 1
check "tap without layout, no leakage figure" {regexp -line {^leak_pa} [lindex $result 1]} 0

# failed simulations
set result [leak_run broken ".subckt broken VGND VPWR\nM1 VPWR VGND VGND VGND no_such_model\n.ends broken\n"]
check "ngspice error exits 1" {lindex $result 0} 1
check "ngspice error, no figure" {regexp -line {^leak_pa} [lindex $result 1]} 0
set result [leak_run other ".subckt other A VGND VPWR\nR1 A VGND 1e9\n.ends other\n"]
check "signal port refused" {lindex $result 0} 1
check "no subckt" {lindex [leak_run absent $tap] 0} 1

file delete -force $scratch
