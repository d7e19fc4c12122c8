source [file join $root benches minwidth.tcl]

set inputs [file join $root tests cases]

proc minwidth_limits {name} {
    return [minwidth::limits [file join $::inputs minwidth_$name.lib] zdg_dfc2_1 CLK D Q 4]
}

proc minwidth_waves {name} {
    return [bench::read_waves [file join $::inputs minwidth_$name.dat] {v(clk) v(q)}]
}

proc minwidth_case {cases kind edge data clock} {
    foreach case $cases {
        if {[dict get $case kind] eq $kind && [dict get $case edge] eq $edge
            && [dict get $case data_slew] == $data && [dict get $case clock_slew] == $clock} {
            return $case
        }
    }
    error "no $kind case of D $edge at $data ns, CLK $clock ns"
}

# limits: high unlike low, rise unlike fall, setup and hold rows by D slew
# and columns by CLK slew, CLK to Q on three slews and three loads
set limits [minwidth_limits good]
check "width slews" {dict get $limits slews} {10 300}
check "high widths from rise_constraint" {dict get $limits high} {400 700}
check "low widths from fall_constraint" {dict get $limits low} {900 1300}
check "setup of D rise" {dict get $limits setup rise} {{100 150} {200 250}}
check "setup of D fall" {dict get $limits setup fall} {{500 550} {600 650}}
check "hold of D rise" {dict get $limits hold rise} {{-20 -30} {-40 -50}}
check "hold of D fall" {dict get $limits hold fall} {{60 70} {80 90}}
check "CLK to Q rise at 4 fF on the width slews" {dict get $limits delay rise} {1100 1400}
check "CLK to Q fall at 4 fF on the width slews" {dict get $limits delay fall} {850 1000}

# limits that cannot be read
fails "no min_pulse_width" {minwidth_limits no_width} "zdg_dfc2_1: 0 min_pulse_width groups on pin CLK, one expected"
fails "two min_pulse_width" {minwidth_limits two_widths} "zdg_dfc2_1: 2 min_pulse_width groups on pin CLK, one expected"
fails "no setup_rising" {minwidth_limits no_setup} "zdg_dfc2_1: 0 setup_rising groups on pin D, one expected"
fails "two setup_rising" {minwidth_limits two_setups} "zdg_dfc2_1: 2 setup_rising groups on pin D, one expected"
fails "low widths on other slews" {minwidth_limits width_slews} "*minwidth_width_slews.lib: the high and low widths of zdg_dfc2_1 have other slews"
fails "setup D slews unlike the widths" {minwidth_limits setup_slews} "*minwidth_setup_slews.lib: the setup table of D rise is not on the slews of the widths"
fails "hold CLK slews unlike the widths" {minwidth_limits hold_slews} "*minwidth_hold_slews.lib: the hold table of D fall is not on the slews of the widths"
fails "no 4 fF column" {minwidth_limits no_load} \
    "*minwidth_no_load.lib: zdg_dfc2_1 has a load of 4 that is not in the index {1 5 16} of its CLK to Q table"
fails "CLK to Q without a width slew" {minwidth_limits no_clock_slew} \
    "*minwidth_no_clock_slew.lib: zdg_dfc2_1 has a clock slew of 300 that is not in the index {10 100 200} of its CLK to Q table"
fails "garbled Liberty" {minwidth_limits garbled} "*minwidth_garbled.lib: cannot parse at 'setup time'"
fails "no Liberty" {minwidth_limits none} "couldn't open *minwidth_none.lib*"

# cases
set all [minwidth::cases $limits]
check "every kind, edge and slew pair" {llength $all} 16
check "Q edge of setup rise, setup fall, hold rise, hold fall" {
    lmap {kind edge} {setup rise setup fall hold rise hold fall} {dict get [minwidth_case $all $kind $edge 10 10] output}
} {rise fall fall rise}
check "setup at D 10 ns, CLK 300 ns" {dict get [minwidth_case $all setup rise 10 300] limit} 150
check "setup at D 300 ns, CLK 10 ns" {dict get [minwidth_case $all setup fall 300 10] limit} 600
check "hold at D 300 ns, CLK 10 ns" {dict get [minwidth_case $all hold rise 300 10] limit} -40
check "hold at D 10 ns, CLK 300 ns" {dict get [minwidth_case $all hold fall 10 300] limit} 70
check "widths and delays at CLK 300 ns, Q falling" {
    dict filter [minwidth_case $all setup fall 10 300] key high low delay slower
} {high 700 low 1300 delay 1000 slower 1400}
check "widths and delays at CLK 10 ns, Q rising" {
    dict filter [minwidth_case $all hold fall 300 10] key high low delay slower
} {high 400 low 900 delay 1100 slower 1100}

# plan of a setup case
set setup [dict create kind setup edge fall output fall data_slew 300 clock_slew 10 \
    limit 600 high 400 low 900 delay 850 slower 1100]
set plan [minwidth::plan $setup]
set clock [dict get $plan clock]
check "CLK rises, falls, rises at the edge and falls" {lmap event $clock {lindex $event 1}} {1 0 1 0}
near "long high phase of 3 slower CLK to Q and 2 D ramps" {expr {[lindex $clock 1 0] - [lindex $clock 0 0]}} \
    [expr {3 * 1100e-9 + 2 * 300e-9 / 0.6}] 1e-9
check "edge on the second CLK rise" {expr {[lindex $clock 2 0] == [dict get $plan edge]}} 1
near "CLK low phase" {expr {[lindex $clock 2 0] - [lindex $clock 1 0]}} 900e-9 1e-9
near "CLK high phase" {expr {[lindex $clock 3 0] - [lindex $clock 2 0]}} 400e-9 1e-9
check "setup: D high, then one fall" {list [dict get $plan old] [lmap event [dict get $plan data] {lindex $event 1}]} {1 0}
near "setup: D falls the setup before the edge" {expr {[dict get $plan edge] - [lindex [dict get $plan data] 0 0]}} 600e-9 1e-9
near "CLK ramp from its 20 to 80 % slew" {dict get $plan clock_ramp} [expr {10e-9 / 0.6}] 1e-9
near "D ramp from its 20 to 80 % slew" {dict get $plan data_ramp} [expr {300e-9 / 0.6}] 1e-9
near "time step from the Q fall delay" {dict get $plan step} 0.85e-9 1e-9
check "run ends the window after the edge" {expr {[dict get $plan end] >= [dict get $plan edge] + 3 * 1100e-9}} 1
set plan [minwidth::plan [dict replace $setup limit -100]]
near "negative setup: D falls after the edge" {expr {[lindex [dict get $plan data] 0 0] - [dict get $plan edge]}} 100e-9 1e-9

# plan of a hold case; D's first ramp must lie in the long high phase and
# end before its ramp back begins
proc minwidth_long_phase {plan} {
    lassign [dict get $plan clock] first falling
    lassign [dict get $plan data] reach back
    set half [expr {[dict get $plan clock_ramp] / 2}]
    set start [expr {[lindex $reach 0] - [dict get $plan data_ramp] / 2}]
    set reached [expr {[lindex $reach 0] + [dict get $plan data_ramp] / 2}]
    set leaving [expr {[lindex $back 0] - [dict get $plan data_ramp] / 2}]
    return [expr {$start >= [lindex $first 0] + $half && $reached <= [lindex $falling 0] - $half && $reached <= $leaving}]
}
set hold [dict create kind hold edge fall output rise data_slew 300 clock_slew 10 \
    limit 80 high 400 low 900 delay 1100 slower 1100]
set plan [minwidth::plan $hold]
check "hold: D low, up, then back down" {list [dict get $plan old] [lmap event [dict get $plan data] {lindex $event 1}]} {0 {1 0}}
check "hold: D high within the long phase" {minwidth_long_phase $plan} 1
near "hold: D back the hold after the edge" {expr {[lindex [dict get $plan data] 1 0] - [dict get $plan edge]}} 80e-9 1e-9
set plan [minwidth::plan [dict replace $hold limit -150]]
near "negative hold: D back before the edge" {expr {[dict get $plan edge] - [lindex [dict get $plan data] 1 0]}} 150e-9 1e-9
check "negative hold: D high within the long phase" {minwidth_long_phase $plan} 1

# A hold further before the edge than the low width, with a slow D, as the
# tt Liberty gives at D 1500 ns and CLK 2 ns: D must still reach the rail.
set plan [minwidth::plan [dict create kind hold edge rise output fall data_slew 1500 clock_slew 2 \
    limit -1118.62 high 567.865 low 1360.24 delay 843.529 slower 1124.9]]
check "slow D, hold before the low phase: D low within the long phase" {minwidth_long_phase $plan} 1

# pwl
check "pulse wider than its ramp" {minwidth::pwl 0 {{10 1} {20 0}} 4.0 0.5} {0 0.0 8 0 12 0.5 18 0.5 22 0}
check "fall from high" {minwidth::pwl 1 {{10 0}} 4.0 0.5} {0 0.5 8 0.5 12 0}
set points [minwidth::pwl 0 {{10 1} {11 0}} 4.0 0.5]
check "pulse narrower than its ramp" {set points} {0 0.0 8 0 9 0.125 12 0.125 13 0}
near "narrow pulse at the middle of the overlap" {
    bench::value_at [dict create time [dict keys $points] v(d) [dict values $points]] v(d) 10.5
} 0.125 1e-9
fails "edge starting at time 0" {minwidth::pwl 0 {{2 1}} 4.0 0.5} "an edge at 2 s starts before the run"
fails "edge starting before time 0" {minwidth::pwl 1 {{5 0} {1.5 1}} 4.0 0.5} "an edge at 1.5 s starts before the run"
check "edge starting just after time 0" {lrange [minwidth::pwl 0 {{2.5 1}} 4.0 0.5] 0 3} {0 0.0 0.5 0}

# measure; CLK's ramps are 1 ns and the plan puts the edge at 9 ns, where
# the data has CLK cross 0.25 V at 9.1 ns and Q at 9.9 ns
set timed [dict create kind setup edge fall output fall data_slew 0.6 clock_slew 0.6 \
    limit 1 high 1 low 2 delay 0.5 slower 1]
set stored [minwidth_waves stored]
near "plan edge of the written runs" {dict get [minwidth::plan $timed] edge} 9e-9 1e-9
near "stored: from the CLK rise, not the plan edge" {minwidth::measure $stored $timed 0.5} 0.8e-9 1e-9
near "stored, CLK rise 0.45 ns from the edge" {minwidth::measure $stored [dict replace $timed low 2.55] 0.5} 0.8e-9 1e-9
check "Q never crosses" {minwidth::measure [minwidth_waves never] $timed 0.5} lost
check "Q falls, comes back and falls again" {minwidth::measure [minwidth_waves glitch] $timed 0.5} lost
check "Q falls where it should rise" {minwidth::measure $stored [dict replace $timed edge rise output rise] 0.5} lost
set q [dict get $stored v(q)]
check "Q ends 51 mV off ground" {minwidth::measure [dict replace $stored v(q) [lreplace $q end end 0.051]] $timed 0.5} lost
near "Q ends 49 mV off ground" {minwidth::measure [dict replace $stored v(q) [lreplace $q end end 0.049]] $timed 0.5} 0.8e-9 1e-9
fails "CLK rise 0.6 ns after the edge" {minwidth::measure $stored [dict replace $timed low 1.5] 0.5} \
    "CLK rises through 0.25 V 0 times near 8.5e-09 s, once expected"
fails "CLK rise 0.6 ns before the edge" {minwidth::measure $stored [dict replace $timed low 2.7] 0.5} \
    "CLK rises through 0.25 V 0 times near 9.7e-09 s, once expected"

# summary; the second case is faster against a faster table, so it has the
# greater ratio and the smaller delay
set slow [list [dict create delay 1000] 1.1e-6]
set fast [list [dict create delay 500] 0.6e-6]
set missed [list [dict create delay 800] lost]
check "greatest ratio, slow case first" {minwidth::summary [list $slow $fast]} {0 1.2}
check "greatest ratio, fast case first" {minwidth::summary [list $fast $slow]} {0 1.2}
check "lost cases counted" {minwidth::summary [list $missed $slow $missed]} {2 1.1}
check "every case lost" {minwidth::summary [list $missed $missed]} {2 {}}

# deck ports
fails "port the bench does not drive" {
    minwidth::deck unused.spice title header netlist zdg_dfc2_1 {CLK D RESET_B VGND VNB VPB VPWR Q} {} 0.5 .
} "zdg_dfc2_1 has port RESET_B, which the bench does not drive"
fails "no VPB port" {
    minwidth::deck unused.spice title header netlist zdg_dfc2_1 {CLK D VGND VNB VPWR Q} {} 0.5 .
} "zdg_dfc2_1 has ports CLK D VGND VNB VPWR Q, expected CLK D Q VPWR VPB VGND VNB"

# second simulation: the bench's deck against a plain meas deck at a tenth
# of its step, setup of D falling at 55 ns at tt, with widths that store D
# whatever lib/ says
set folder [file join $root build test_minwidth]
file delete -force $folder
file mkdir [file join $folder bench] [file join $folder plain]
set typical [dict create name tt_027C_0v50 process tt vdd 0.5 temp 27]
set header [file join $folder header.spice]
set channel [open $header w]
puts -nonewline $channel [ngspice::header $typical gmin=1e-18 $env(PDK_ROOT)]
close $channel
set netlist [extracted zdg_dfc2_1]
check "ports in the plain deck's order" {ngspice::subckt_ports $netlist zdg_dfc2_1} {CLK D VGND VNB VPB VPWR Q}

set wide [minwidth::cases [minwidth_limits wide]]
set case [minwidth_case $wide setup fall 55 55]
set deck [file join $folder bench minwidth.spice]
set files [minwidth::deck $deck "setup of D falling at 55 ns" $header $netlist zdg_dfc2_1 \
    [ngspice::subckt_ports $netlist zdg_dfc2_1] [list $case] 0.5 [file join $folder bench]]
bench::simulate $deck
set delay [minwidth::measure [bench::read_waves [lindex $files 0] {v(clk) v(q)}] $case 0.5]

# plain deck from the operating point with Q high and no first CLK pulse,
# because its step makes it the slow run of the file
set ramp [expr {55.0 / 0.6}]
proc minwidth_ramp {middle ramp from to} {
    return [format "%.4fn %s %.4fn %s" [expr {$middle - $ramp / 2}] $from [expr {$middle + $ramp / 2}] $to]
}
set step [format %.6g [expr {[dict get [minwidth::plan $case] step] / 10}]]
set plain [write_deck [file join $folder plain plain.spice] [list \
    "* setup of D falling at 55 ns, plain deck" \
    ".include $header" \
    ".include $netlist" \
    "vpwr vpwr 0 0.5" \
    "vclk clk 0 pwl(0 0 [minwidth_ramp 1300 $ramp 0 0.5])" \
    "vd d 0 pwl(0 0.5 [minwidth_ramp 100 $ramp 0.5 0])" \
    "xdut clk d 0 0 vpwr vpwr q zdg_dfc2_1" \
    "cl q 0 4f" \
    ".control" \
    "tran $step 2300n 0 $step" \
    "meas tran held find v(q) at=1250n" \
    "meas tran clk_to_q trig v(clk) val=0.25 rise=1 targ v(q) val=0.25 fall=1" \
    ".endc" \
    ".end"]]
ngspice::run [list $plain] 1
set measured [ngspice::measurements [file join $folder plain plain.log] {held clk_to_q}]
check "plain deck: Q high before the edge" {expr {[dict get $measured held] > 0.45}} 1
near "CLK to Q of the bench against meas" {set delay} [dict get $measured clk_to_q] 0.01
