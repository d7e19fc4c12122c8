source [file join $root char char.tcl]

set scratch [file join $root build test_char seq_search]
file delete -force $scratch

# limit: the last bracket under 1 % of CLK to Q
check "span of 2.56 CLK to Q halved 9 times" {sequential::halvings [expr {0.01 * 1e-6 * 256}] 1e-6} 9
check "span just under it halved 8 times" {sequential::halvings [expr {0.01 * 1e-6 * 256 * (1 - 1e-9)}] 1e-6} 8
fails "no span" {sequential::halvings 0.0 1e-6} "a search needs a span and a CLK to Q above zero, not 0.0 s and 1e-6 s"
fails "negative CLK to Q" {sequential::halvings 1e-6 -1e-6} "a search needs a span*"
fails "garbled CLK to Q" {sequential::halvings 1e-6 1e-6x} "a search needs a span*"

# one tt point, Q rise slower, then Q fall slower
set grid [dict create slews {55} loads {4} settle {rise 250 fall 30}]
set saved $sequential::points
set sequential::points {0}
try {
    set slow_rise [sequential::searches $grid [dict create rise {0 {delay 1.2e-06 slew 3e-07}} fall {0 {delay 0.8e-06 slew 1e-07}}]]
    set slow_fall [sequential::searches $grid [dict create rise {0 {delay 0.8e-06 slew 1e-07}} fall {0 {delay 1.2e-06 slew 3e-07}}]]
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

proc pick {searches tag} {
    foreach search $searches {
        if {[dict get $search tag] eq $tag} {
            return $search
        }
    }
    error "no search $tag"
}

# Q edge of each search
foreach {tag output} {setup_rise_0_0 rise setup_fall_0_0 fall hold_rise_0_0 fall hold_fall_0_0 rise high_rise_0 rise low_fall_0 fall} {
    check "$tag against a $output of Q" {dict get [pick $slow_rise $tag] output} $output
}
near "setup of D falling pushed out from the falling CLK to Q" {dict get [pick $slow_rise setup_fall_0_0] delay} 0.8e-6 1e-12

# brackets from the slower CLK to Q
foreach searches [list $slow_rise $slow_fall] label {{rise slower} {fall slower}} {
    near "setup bracket, $label" {dict get [pick $searches setup_fall_0_0] upper} [expr {1.2e-6 + 55e-9 / 0.6}] 1e-12
    near "hold bracket, $label" {dict get [pick $searches hold_rise_0_0] lower} [expr {-(1.2e-6 + 55e-9 / 0.6)}] 1e-12
}
near "pulse bracket, none to the ramp and twice CLK to Q" {dict get [pick $slow_rise high_rise_0] upper} [expr {55e-9 / 0.6 + 2.4e-6}] 1e-12
check "pulse bracket starts at no pulse" {dict get [pick $slow_rise low_rise_0] lower} 0.0
foreach search $slow_rise {
    check "[dict get $search tag]: last bracket under 1 % of CLK to Q, at most half that before" {
        set share [expr {[dict get $search last] / [dict get $search delay]}]
        expr {$share < 0.01 && $share >= 0.005}
    } 1
    near "[dict get $search tag]: a tenth of the last bracket a time step" {dict get $search step} \
        [expr {[dict get $search last] / 10}] 1e-12
}
check "deck groups" {dict keys [sequential::groups $slow_rise]} {setup_rise setup_fall hold_rise hold_fall high low}
# by hand: a span of 2.5833 us is halved 8 times for 1.2 us (10.09 ns) and 9 times for 0.8 us (5.046 ns)
check "resolution line" {sequential::resolution_text test $slow_rise} \
    "test: constraints halved 8 to 9 times, last bracket 0.631 to 0.841 % of CLK to Q, time step 0.5046 to 1.009 ns;\
 pulses halved 8 to 8 times, last bracket 0.811 to 0.826 % of CLK to Q, time step 0.6608 to 0.9733 ns"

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

# greater of two in ngspice
set lines [list "* larger" "v1 a 0 1" "r1 a 0 1" ".control" "op"]
foreach {name first second} {first 5e-6 3e-6 second 3e-6 5e-6 tie 4e-6 4e-6} {
    lappend lines "let $name = [sequential::larger $first $second]" "print $name"
}
lappend lines ".endc" ".end"
set deck [write_deck [file join $scratch larger larger.spice] $lines]
ngspice::run [list $deck] 1
check "greater of two in ngspice" {
    set values [ngspice::measurements [file rootname $deck].log {first second tie}]
    lmap name {first second tie} {expr {[dict get $values $name] * 1e6}}
} {5.0 5.0 4.0}

# contexts
check "context of a setup of D rising" {sequential::context_of [pick $slow_rise setup_rise_0_0]} {0 0 0 none 0}
check "context of a hold of D rising" {sequential::context_of [pick $slow_rise hold_rise_0_0]} {1 1 0 after 0}
check "context of a low pulse for Q falling" {sequential::context_of [pick $slow_rise low_fall_0]} {1 1 0 during 1}
check "settled context of a setup of D rising" {sequential::settled_of [pick $slow_rise setup_rise_0_0]} {0 0 1 after 0}
check "settled context of a hold of D rising, its own" {sequential::settled_of [pick $slow_rise hold_rise_0_0]} \
    [sequential::context_of [pick $slow_rise hold_rise_0_0]]

# nodes that the context holds
check "inner nodes of the extracted flop" {sequential::inner_nodes [extracted zdg_dfc2_1] zdg_dfc2_1} \
    {dfc20_ckn dfc20_ckp dfc20_m_x dfc20_m_xn dfc20_mk_x dfc20_mk_xn dfc20_s dfc20_s_x dfc20_s_xn dfc20_sk_x dfc20_sk_xn dfc20_xb x}
set odd [write_deck [file join $scratch odd odd.spice] [list "* odd" ".subckt cell A Y" "kcouple l1 l2 0.5" ".ends"]]
fails "an element kind that is not read" {sequential::inner_nodes $odd cell} "*element kcouple of cell is of a kind that is not read"
set hash [write_deck [file join $scratch hash hash.spice] [list "* hash" ".subckt cell A Y" "c1 a_1# Y 1f" ".ends"]]
fails "a node that cannot be held" {sequential::inner_nodes $hash cell} "*node a_1# of cell cannot be held"
fails "no such netlist" {sequential::inner_nodes [file join $scratch absent.spice] cell} "cannot read netlist *"
