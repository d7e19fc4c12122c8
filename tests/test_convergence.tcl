source [file join $root char convergence.tcl]

set cases [file join $root tests cases]

# widths at the middle slew, high unlike low
check "middle widths of a Liberty" {convergence::widths [file join $cases minwidth_good.lib] zdg_dfc2_1} \
    [dict create 0 [dict create high [expr {700 * 1e-9}] low [expr {1300 * 1e-9}]]]
fails "no min_pulse_width" {convergence::widths [file join $cases minwidth_no_width.lib] zdg_dfc2_1} "*zdg_dfc2_1: 0 min_pulse_width groups on pin CLK, one expected"
fails "no such cell" {convergence::widths [file join $cases minwidth_good.lib] zdg_nokit_1} "*has no cell zdg_nokit_1"
fails "garbled Liberty" {convergence::widths [file join $cases minwidth_garbled.lib] zdg_dfc2_1} "*minwidth_garbled.lib: cannot parse at 'setup time'"

# limit: one last bracket of 5 ns and 1 % of a 1 us CLK to Q
set search [dict create last 5e-9 delay 1e-6]
check "rerun 15 ns later, on the limit" {lindex [convergence::within $search 100.0 115.0] 0} 1
check "rerun 15.01 ns later, past it" {lindex [convergence::within $search 100.0 115.01] 0} 0
check "rerun 15.01 ns earlier, past it" {lindex [convergence::within $search 115.01 100.0] 0} 0
near "allowed difference" {lindex [convergence::within $search 0.0 0.0] 1} 15.0 1e-9
