source [file join $root char char.tcl]

set scratch [file join $root build test_char seq_search]
file delete -force $scratch

# limit: the last bracket under 1 % of CLK to Q
check "span of 2.56 CLK to Q halved 9 times" {sequential::halvings [expr {0.01 * 1e-6 * 256}] 1e-6} 9
check "span just under it halved 8 times" {sequential::halvings [expr {0.01 * 1e-6 * 256 * (1 - 1e-9)}] 1e-6} 8
fails "no span" {sequential::halvings 0.0 1e-6} "a search needs a span and a CLK to Q above zero, not 0.0 s and 1e-6 s"
fails "negative CLK to Q" {sequential::halvings 1e-6 -1e-6} "a search needs a span*"
fails "garbled CLK to Q" {sequential::halvings 1e-6 1e-6x} "a search needs a span*"

proc pick {searches tag} {
    foreach search $searches {
        if {[dict get $search tag] eq $tag} {
            return $search
        }
    }
    error "no search $tag"
}

proc every_stage {grid references widths} {
    set list {}
    foreach stage $sequential::stages {
        lappend list {*}[sequential::searches $grid $references $stage $widths]
    }
    return $list
}

# one tt point, Q rise slower, then Q fall slower, the low width under the
# slower CLK to Q and then over it
set grid [dict create slews {55} loads {4} settle {rise 250 fall 30}]
set rise_slower [dict create rise {0 {delay 1.2e-06 slew 3e-07}} fall {0 {delay 0.8e-06 slew 1e-07}}]
set fall_slower [dict create rise {0 {delay 0.8e-06 slew 1e-07}} fall {0 {delay 1.2e-06 slew 3e-07}}]
set widths {0 {low 9e-7 high 5e-7}}
set saved $sequential::points
set sequential::points {0}
try {
    set slow_rise [every_stage $grid $rise_slower $widths]
    set slow_fall [every_stage $grid $fall_slower $widths]
    set long_low [sequential::searches $grid $rise_slower constraints {0 {low 1.5e-6 high 5e-7}}]
    set low_stage [sequential::searches $grid $rise_slower low]
    fails "unknown stage" {sequential::searches $grid $rise_slower middle $widths} "no search stage middle"
    fails "high stage without the low width" {sequential::searches $grid $rise_slower high {0 {high 5e-7}}} \
        "no low width at clock point 0 for the searches that run in it"
    fails "constraints without the high width" {sequential::searches $grid $rise_slower constraints {0 {low 9e-7}}} \
        "no high width at clock point 0 for the searches that run in it"
    fails "no CLK to Q" {sequential::references test [dict create delay_rise_0_0 0 slew_rise_0_0 1e-7 delay_fall_0_0 1e-6 slew_fall_0_0 1e-7] $grid} \
        "test: CLK to Q rise at a clock slew of 55 ns is 0 s with a slew of 1e-7 s"
    fails "negative Q slew" {sequential::references test [dict create delay_rise_0_0 1e-6 slew_rise_0_0 1e-7 delay_fall_0_0 1e-6 slew_fall_0_0 -1e-7] $grid} \
        "test: CLK to Q fall at a clock slew of 55 ns is 1e-6 s with a slew of -1e-7 s"
    check "references by Q edge" {
        dict get [sequential::references test [dict create delay_rise_0_0 1.2e-6 slew_rise_0_0 3e-7 delay_fall_0_0 8e-7 slew_fall_0_0 1e-7] $grid] fall 0 delay
    } 8e-7
} finally {
    set sequential::points $saved
}

# widths by clock point
check "width of a clock point" {sequential::width_of {0 {low 9e-7 high 5e-7}} 0 high} 5e-7
fails "width of a clock point not searched" {sequential::width_of {0 {low 9e-7 high 5e-7}} 1 low} \
    "no low width at clock point 1 for the searches that run in it"

# stages
check "low stage: Q rise and fall, no widths" {
    lmap search $low_stage {list [dict get $search tag] [dict get $search low] [dict get $search high]}
} {{low_rise_0 {} {}} {low_fall_0 {} {}}}
check "high stage carries the low width" {lmap tag {high_rise_0 high_fall_0} {dict get [pick $slow_rise $tag] low}} {9e-7 9e-7}
check "constraints carry both widths" {dict filter [pick $slow_rise hold_fall_0_0] key low high} {low 9e-7 high 5e-7}

# widths of their own clock point, at two points
set pair [dict create slews {2 55} loads {4} settle {rise 250 fall 30}]
set pair_references [dict create rise {0 {delay 1e-06 slew 1e-07} 1 {delay 1.1e-06 slew 2e-07}} \
    fall {0 {delay 0.9e-06 slew 1e-07} 1 {delay 1e-06 slew 2e-07}}]
set pair_widths {0 {low 1e-7 high 3e-7} 1 {low 2e-7 high 4e-7}}
set sequential::points {0 1}
try {
    set pair_high [sequential::searches $pair $pair_references high $pair_widths]
    set pair_constraints [sequential::searches $pair $pair_references constraints $pair_widths]
} finally {
    set sequential::points $saved
}
check "high stage: low width by clock point" {lmap tag {high_rise_0 high_rise_1 high_fall_0 high_fall_1} {dict get [pick $pair_high $tag] low}} \
    {1e-7 2e-7 1e-7 2e-7}
check "constraints: widths by clock column, not D row" {
    lmap tag {setup_rise_1_0 hold_fall_0_1} {dict filter [pick $pair_constraints $tag] key low high}
} {{low 1e-7 high 3e-7} {low 2e-7 high 4e-7}}

# Q edge of each search
foreach {tag output} {setup_rise_0_0 rise setup_fall_0_0 fall hold_rise_0_0 fall hold_fall_0_0 rise high_rise_0 rise low_fall_0 fall} {
    check "$tag against a $output of Q" {dict get [pick $slow_rise $tag] output} $output
}
near "setup of D falling pushed out from the falling CLK to Q" {dict get [pick $slow_rise setup_fall_0_0] delay} 0.8e-6 1e-12

# brackets from the slower CLK to Q, or the low width where that is longer
foreach searches [list $slow_rise $slow_fall] label {{rise slower} {fall slower}} {
    near "setup bracket, $label, low width under it" {dict get [pick $searches setup_fall_0_0] upper} [expr {1.2e-6 + 55e-9 / 0.6}] 1e-12
    near "hold bracket, $label, low width under it" {dict get [pick $searches hold_rise_0_0] lower} [expr {-(1.2e-6 + 55e-9 / 0.6)}] 1e-12
}
near "setup bracket, low width over the slower CLK to Q" {dict get [pick $long_low setup_fall_0_0] upper} [expr {1.5e-6 + 55e-9 / 0.6}] 1e-12
near "hold bracket, low width over the slower CLK to Q" {dict get [pick $long_low hold_rise_0_0] lower} [expr {-(1.5e-6 + 55e-9 / 0.6)}] 1e-12
near "pulse bracket, none to the ramp and thrice CLK to Q" {dict get [pick $slow_rise high_rise_0] upper} [expr {55e-9 / 0.6 + 3.6e-6}] 1e-12
near "pulse bracket of the faster Q edge" {dict get [pick $slow_rise low_fall_0] upper} [expr {55e-9 / 0.6 + 2.4e-6}] 1e-12
check "pulse bracket starts at no pulse" {dict get [pick $slow_rise low_rise_0] lower} 0.0
foreach search $slow_rise {
    check "[dict get $search tag]: last bracket under 1 % of CLK to Q, at most half that before" {
        set share [expr {[dict get $search last] / [dict get $search delay]}]
        expr {$share < 0.01 && $share >= 0.005}
    } 1
    near "[dict get $search tag]: a tenth of the last bracket a time step" {dict get $search step} \
        [expr {[dict get $search last] / 10}] 1e-12
}
check "deck groups" {dict keys [sequential::groups $slow_rise]} {low high setup_rise setup_fall hold_rise hold_fall}
# by hand: a span of 2.5833 us is halved 8 times for 1.2 us (10.09 ns) and 9 times for 0.8 us (5.046 ns);
# pulse spans of 3.6917 us for 1.2 us and 2.4917 us for 0.8 us are both halved 9 times (7.210 and 4.867 ns)
check "resolution line" {sequential::resolution_text test $slow_rise} \
    "test: constraints halved 8 to 9 times, last bracket 0.631 to 0.841 % of CLK to Q, time step 0.5046 to 1.009 ns;\
 pulses halved 9 to 9 times, last bracket 0.601 to 0.608 % of CLK to Q, time step 0.4867 to 0.721 ns"

# one search deck as written
set corner [dict create name tt_027C_0v50 process tt vdd 0.5 temp 27]
set search [pick $slow_rise setup_rise_0_0]
set job [sequential::search_deck zdg_dfc2_1 [cells::get zdg_dfc2_1] $corner "* no models" \
    [file join $root tests cases char_seq_ideal.spice] $scratch setup_rise [list $search]]
set channel [open [dict get $job deck] r]
set text [read $channel]
close $channel
check "context runs, settled trial, both ends and one halving" {llength [regexp -all -inline -line {^tran } $text]} 6
check "every tran at the search's step" {
    lsort -unique [lmap {line step} [regexp -all -inline -line {^tran (\S+) } $text] {set step}]
} [list [char::value [dict get $search step]]]
check "halvings" {regexp -inline -line {^repeat \d+$} $text} [list "repeat [dict get $search halvings]"]
check "Q and the nodes held only through the operating point" {
    lsort -unique [regexp -all -inline -line {^alter @v(?:release|transplant)\[pwl\].*$} $text]
} [list "alter @vrelease\[pwl\] = \[ 0 1 [char::value [expr {5 * [dict get $search step]}]] 0 1 0 \]" \
    "alter @vtransplant\[pwl\] = \[ 0 0 1 0 \]" \
    "alter @vtransplant\[pwl\] = \[ 0 1 [char::value [expr {5 * [dict get $search step]}]] 0 1 0 \]"]
check "names" {dict get $job names} {settled_setup_rise_0_0 upper_setup_rise_0_0 lower_setup_rise_0_0 high_setup_rise_0_0}

# context runs; CLK rises at 10 steps and half the fast ramp
set snapshots [lsort -real -unique [lmap {line at} [regexp -all -inline -line {^meas tran snapshot find \S+ at=(\S+)$} $text] {set at}]]
set rising [expr {10 * [dict get $search step] + [sequential::ramp 2] / 2}]
check "setup context: CLK rises and stays high" {
    llength [regexp -all -inline -line {^alter @vclk\[pwl\] = \[ 0 0 [0-9.e+-]+ 0 [0-9.e+-]+ 0.5 1 0.5 \]$} $text]
} 1
check "two context runs, each read once" {llength $snapshots} 2
near "setup context read after CLK is high for 3 slower CLK to Q and 2 D ramps" {lindex $snapshots 0} \
    [expr {$rising + 3 * 1.2e-6 + 2 * [sequential::ramp 55]}] 1e-5
near "settled context read 2.5 slower CLK to Q after CLK falls at 1.5" {lindex $snapshots 1} [expr {$rising + 4 * 1.2e-6}] 1e-5

# sums of ramps as time and level pairs
check "pulse wider than its ramps" {sequential::ramps 0 {{10 4 1} {20 4 0}}} {8.0 0.0 12.0 1.0 18.0 1.0 22.0 0.0}
check "low pulse of 2 on ramps of 5 stops at 1 - 2/5" {sequential::ramps 1 {{10 5 0} {12 5 1}}} {7.5 1.0 9.5 0.6 12.5 0.6 14.5 1.0}
check "lopsided ramps, each on its own edge" {sequential::ramps 0 {{10 2 1} {20 6 0}}} {9.0 0.0 11.0 1.0 17.0 1.0 23.0 0.0}

# clock cycle on 1 ns ramps at 0.5 V: breakpoints in ns from the edge, then
# the levels of the whole source and its times
proc cycle_points {low high} {
    set lines [sequential::clock_cycle 0.5 clk 1e-9 $low $high]
    set text [join $lines \n]
    set times [lmap {line time} [regexp -all -inline -line {^let clock_\d+ = edge \+ (\S+)$} $text] {format %.2f [expr {$time * 1e9}]}]
    regexp -line {^alter @vclk\[pwl\] = \[ (.*) \]$} $text -> points
    return [list $times [lmap {time level} $points {format %.2f $level}] [join [lmap {time level} $points {set time}]] [lindex $lines end]]
}
set wide_cycle [cycle_points 4e-9 3e-9]
check "cycle of 4 ns low and 3 ns high: breakpoints" {lindex $wide_cycle 0} {-4.50 -3.50 -0.50 0.50 2.50 3.50}
check "cycle of 4 ns low and 3 ns high: from high to the rails and back" {lindex $wide_cycle 1} {0.50 0.50 0.00 0.00 0.50 0.50 0.00 0.00}
check "cycle times in order" {lindex $wide_cycle 2} {0 $&clock_0 $&clock_1 $&clock_2 $&clock_3 $&clock_4 $&clock_5 1}
check "cycle clears the back source" {lindex $wide_cycle 3} "alter @vclk_back\[pwl\] = \[ 0 0 1 0 \]"
set narrow_cycle [cycle_points 0.4e-9 3e-9]
check "cycle of 0.4 ns low: breakpoints" {lindex $narrow_cycle 0} {-0.90 -0.50 0.10 0.50 2.50 3.50}
check "cycle of 0.4 ns low: stops at 0.6 VDD" {lindex $narrow_cycle 1} {0.50 0.50 0.30 0.30 0.50 0.50 0.00 0.00}

# pulse trials; deadlines from the rising CLK at 50 %
set context [sequential::context zdg_dfc2_1 [cells::get zdg_dfc2_1] $corner [file join $root tests cases char_seq_ideal.spice]]
set start 1e-8
set ramp [sequential::ramp 55]
set low_trial [join [sequential::pulse_trial $context [pick $slow_rise low_rise_0] $start tried] \n]
regexp -line {^let deadline = (\S+) \+ tried \+ (\S+)$} $low_trial -> low_rising low_wait
near "low pulse: CLK falls at 50 % half a ramp into the trial" {set low_rising} [expr {$start + $ramp / 2}] 1e-5
near "low pulse: deadline 1.025 CLK to Q after CLK rises" {set low_wait} [expr {1.025 * 1.2e-6}] 1e-5
set high_trial [join [sequential::pulse_trial $context [pick $slow_rise high_rise_0] $start tried] \n]
regexp -line {^let deadline = (\S+) \+ (\S+)$} $high_trial -> high_rising high_wait
near "high pulse: CLK rises the low width after it falls" {set high_rising} [expr {$start + $ramp / 2 + 9e-7}] 1e-5
near "high pulse: deadline 1.05 CLK to Q after CLK rises" {set high_wait} [expr {1.05 * 1.2e-6}] 1e-5
check "high pulse: CLK from high, low for the low width, then rising, in ns from the trial start" {
    regexp -line {^alter @vclk\[pwl\] = \[ (.*) \]$} $high_trial -> points
    concat [lrange $points 0 1] {*}[lmap {time level} [lrange $points 2 end-2] {format "%.1f %s" [expr {($time - $start) * 1e9}] $level}] \
        [lrange $points end-1 end]
} {0 0.5 0.0 0.5 91.7 0 900.0 0 991.7 0.5 1 0.5}

# setup trial in a clock cycle at the search's widths
set setup_trial [sequential::constraint_trial $context $search $start tried]
check "setup trial drives CLK through one cycle" {
    expr {[string first [join [sequential::clock_cycle 0.5 clk $ramp 9e-7 5e-7] \n] [join $setup_trial \n]] >= 0}
} 1
check "setup trial starts from a high CLK" {lsearch -inline $setup_trial {alter @vclk\[dc\] = *}} "alter @vclk\[dc\] = 0.5"
near "setup trial: deadline 1.08 table CLK to Q after the edge" {
    lindex [regexp -inline -line {^let deadline = edge \+ (\S+)$} [join $setup_trial \n]] 1
} [expr {1.08 * 1.2e-6}] 1e-5

# greater of two in ngspice, and the setup trial's edge with D 2 us early
# and 1 us late
set lines [list "* larger" "v1 a 0 1" "r1 a 0 1" ".control" "op"]
foreach {name first second} {first 5e-6 3e-6 second 3e-6 5e-6 tie 4e-6 4e-6} {
    lappend lines "let $name = [sequential::larger $first $second]" "print $name"
}
set placed [lsearch -all -inline -regexp $setup_trial {^let (edge|data_start|clock_\d+) = }]
foreach {name value} {early 2e-6 late -1e-6} {
    lappend lines "let tried = $value" {*}$placed
    foreach vector {edge data_start clock_0} {
        lappend lines "let ${name}_$vector = $vector" "print ${name}_$vector"
    }
}
lappend lines ".endc" ".end"
set deck [write_deck [file join $scratch larger larger.spice] $lines]
ngspice::run [list $deck] 1
set values [ngspice::measurements [file rootname $deck].log \
    {first second tie early_edge early_data_start early_clock_0 late_edge late_data_start late_clock_0}]
check "greater of two in ngspice" {
    lmap name {first second tie} {expr {[dict get $values $name] * 1e6}}
} {5.0 5.0 4.0}
near "D early: D starts with the trial" {dict get $values early_data_start} $start 1e-5
near "D early: CLK falls 1.1 us into the trial" {dict get $values early_clock_0} [expr {$start + 1.1e-6}] 1e-5
near "D early: edge 2 us and half the D ramp into the trial" {dict get $values early_edge} [expr {$start + 2e-6 + $ramp / 2}] 1e-5
near "D late: CLK falls as the trial starts" {dict get $values late_clock_0} $start 1e-5
near "D late: D starts 1.9 us into the trial" {dict get $values late_data_start} [expr {$start + 1.9e-6}] 1e-5

# contexts
check "context of a setup of D rising" {sequential::context_of [pick $slow_rise setup_rise_0_0]} {0 0 0 none 1}
check "context of a hold of D rising" {sequential::context_of [pick $slow_rise hold_rise_0_0]} {1 1 0 during 1}
check "context of a low pulse for Q falling" {sequential::context_of [pick $slow_rise low_fall_0]} {1 1 0 during 1}
check "context of a high pulse for Q rising" {sequential::context_of [pick $slow_rise high_rise_0]} {0 0 1 during 1}
check "settled context of a setup of D rising" {sequential::settled_of [pick $slow_rise setup_rise_0_0]} {0 0 1 after 0}
check "settled context of a hold of D rising, CLK low at its end unlike the hold's" {
    sequential::settled_of [pick $slow_rise hold_rise_0_0]
} {1 1 0 after 0}

# nodes that the context holds
check "inner nodes of the extracted flop" {sequential::inner_nodes [extracted zdg_dfc2_1] zdg_dfc2_1} \
    {dfc20_ckn dfc20_ckp dfc20_m_x dfc20_m_xn dfc20_mk_x dfc20_mk_xn dfc20_s dfc20_s_x dfc20_s_xn dfc20_sk_x dfc20_sk_xn dfc20_xb x}
set odd [write_deck [file join $scratch odd odd.spice] [list "* odd" ".subckt cell A Y" "kcouple l1 l2 0.5" ".ends"]]
fails "an element kind that is not read" {sequential::inner_nodes $odd cell} "*element kcouple of cell is of a kind that is not read"
set hash [write_deck [file join $scratch hash hash.spice] [list "* hash" ".subckt cell A Y" "c1 a_1# Y 1f" ".ends"]]
fails "a node that cannot be held" {sequential::inner_nodes $hash cell} "*node a_1# of cell cannot be held"
fails "no such netlist" {sequential::inner_nodes [file join $scratch absent.spice] cell} "cannot read netlist *"
