set scratch [file join $root build test_vm]
file delete -force $scratch
file mkdir $scratch
set bench [file join $root benches vm.tcl]

set channel [open [file join $scratch header.spice] w]
puts $channel "* behavioural stand-ins need no models"
puts $channel ".option gmin=1e-18"
puts $channel ".param vdd=0.5"
close $channel

# the bench on the stand-ins; names in unset are left out of the environment
proc vm_run {arguments {unset {}}} {
    global bench scratch root
    set run [file join $scratch run]
    file delete -force $run
    file mkdir $run
    set variables [dict create SIGNOFF_HEADER [file join $scratch header.spice] \
        SIGNOFF_NETLIST [file join $root tests cases vm_standin.spice] SIGNOFF_DIR $run SIGNOFF_VDD 0.5]
    return [bench_child [dict remove $variables {*}$unset] tclsh $bench {*}$arguments]
}

proc vm_figure {result name} {
    lassign $result code output
    if {$code != 0} {
        error "bench exited with $code: $output"
    }
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# a threshold well under and one well over vdd/2, so that a flipped sense fails
set result [vm_run {standin_inv A Y}]
near "inverting stand-in, threshold" {vm_figure $result vm_v} 0.20 1e-3
near "inverting stand-in, offset" {vm_figure $result offset_pct} -20.0 1e-3
set result [vm_run {standin_buf A X}]
near "non-inverting stand-in, threshold" {vm_figure $result vm_v} 0.32 1e-3
near "non-inverting stand-in, offset" {vm_figure $result offset_pct} 28.0 1e-3
check "one thread in the run folder" {
    string trim [read [set channel [open [file join $scratch run .spiceinit]]]][close $channel]
} "set num_threads=1"

# held inputs
near "gate held high" {vm_figure [vm_run {standin_gated A Y E=1}] offset_pct} -20.0 1e-3
check "gate held low, no crossing" {lindex [vm_run {standin_gated A Y E=0}] 0} 1
check "gate left floating" {lindex [vm_run {standin_gated A Y}] 0} 1

# a curve that crosses twice
check "two crossings fail" {lindex [vm_run {standin_bump A Y}] 0} 1
check "two crossings named" {regexp {2 times} [lindex [vm_run {standin_bump A Y}] 1]} 1

# bad inputs
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    check "no $name" {vm_run {standin_inv A Y} [list $name]} [list 1 "vm: $name is not set; run the bench from signoff"]
}
check "garbled level" {vm_run {standin_gated A Y E=2}} {1 {vm: held input 'E=2' is not PORT=1 or PORT=0}}
check "level missing" {vm_run {standin_gated A Y E}} {1 {vm: held input 'E' is not PORT=1 or PORT=0}}
check "unknown held port" {vm_run {standin_gated A Y Q=1}} {1 {vm: standin_gated has no port q}}
check "unknown output" {vm_run {standin_inv A Z}} {1 {vm: standin_inv has no port z}}
check "unknown cell" {lindex [vm_run {no_such_cell A Y}] 0} 1
check "too few arguments" {lindex [vm_run {standin_inv A}] 0} 1
