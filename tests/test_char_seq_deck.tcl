source [file join $root char char.tcl]

set cases [file join $root tests cases]
set scratch [file join $root build test_char seq_deck]
file delete -force $scratch
set netlist [extracted zdg_dfc2_1]
set options [toml::get [toml::read [file join $root signoff zipdelaygen.toml]] spice options]
set corners [toml::get [toml::read [file join $root signoff zipdelaygen.limits.toml]] corner]
set cell [cells::get zdg_dfc2_1]
set pins [sequential::pins zdg_dfc2_1 $cell]

proc corner_named {name} {
    foreach corner $::corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name"
}

# Decks of the characteriser, each with one slew and one load: the
# constraints of zdg_dfc2_1 at the middle of the tt grid (55 ns, 4 fF), its
# leakage at both corners, and every bisection of the stand-in of known
# setup and hold at 160 ns and 2 fF.
set saved [list $char::grids $sequential::points]
set sequential::points {0}
set jobs [dict create]
try {
    dict set char::grids tt_027C_0v50 slews {55}
    dict set char::grids tt_027C_0v50 loads {4}
    dict set char::grids ss_n40C_0v50 slews {3500}
    dict set char::grids ss_n40C_0v50 loads {4}
    set tt [corner_named tt_027C_0v50]
    dict set jobs constraints [sequential::deck zdg_dfc2_1 $cell $tt [ngspice::header $tt $options $env(PDK_ROOT)] \
        $netlist [file join $scratch constraints] {delay constraint}]
    foreach corner $corners {
        set name [dict get $corner name]
        dict set jobs leakage_$name [sequential::deck zdg_dfc2_1 $cell $corner [ngspice::header $corner $options $env(PDK_ROOT)] \
            $netlist [file join $scratch leakage_$name] {leakage}]
    }
    dict set char::grids tt_027C_0v50 slews {160}
    dict set char::grids tt_027C_0v50 loads {2}
    set ideal_grid [char::grid $tt]
    dict set jobs ideal [sequential::deck zdg_dfc2_1 $cell $tt [ngspice::header $tt $options $env(PDK_ROOT)] \
        [file join $cases char_seq_ideal.spice] [file join $scratch ideal] {delay constraint pulse}]
    ngspice::run [lmap job [dict values $jobs] {dict get $job deck}] 2
} finally {
    lassign $saved char::grids sequential::points
}

proc values_of {job} {
    return [ngspice::measurements [file rootname [dict get $job deck]].log [dict get $job names]]
}

proc bisected {job} {
    set values [values_of $job]
    set result [dict create]
    foreach bisection [dict get $job bisections] {
        dict set result [dict get $bisection kind]_[dict get $bisection edge] \
            [sequential::bisection_value test $values $bisection [dict get $job deck]]
    }
    return $result
}

# The stand-in stores 1 once D, 40 ns late, is past 0.20055 V at the 50 %
# point of CLK (0 when below 0.19945 V), so that Q ends within 10 % of its
# rail. With a ramp of 266.7 ns from 0 to 0.5 V that is 26.4 ns before the
# 50 % point of a rising D and 27.0 ns after that of a falling one. The
# bisection keeps the passing end, at most one step of the bracket past the answer.
set found [bisected [dict get $jobs ideal]]
set ramp [sequential::ramp 160]
set step [expr {0.375 * [sequential::phase $ideal_grid $ramp $ramp 2] / (1 << $sequential::halvings) * 1e9}]
foreach {name answer} {setup_rise 13.6 setup_fall 67.0 hold_rise -13.0 hold_fall -66.4} {
    check "stand-in $name within one step above $answer ns" {
        set value [dict get $found $name]
        expr {$value >= $answer - 0.3 && $value <= $answer + $step + 0.3}
    } 1
}
foreach name {high_rise high_fall low_rise low_fall} {
    near "stand-in $name is the narrowest pulse tried" {dict get $found $name} [expr {1.01 * $ramp * 1e9}] 1e-6
}
set ideal_values [values_of [dict get $jobs ideal]]
foreach edge {rise fall} {
    near "stand-in CLK to Q $edge, 50 ns on its line" {expr {[dict get $ideal_values delay_${edge}_0_0] * 1e9}} 50.0 0.02
}

# Second simulation of the constraints at tt: eight flops on one clock, two
# for each constraint, with D at the characterised value and 30 % of its
# size short of it. Each has a clock pulse at 1 us that stores the other
# level first, and Q is read 6 us after the clock edge at 8 us.
set values [bisected [dict get $jobs constraints]]
set vdd [dict get $tt vdd]
set ramp [expr {55e-9 / 0.6}]
set edge_time 8e-6
set lines [list "* zdg_dfc2_1, constraints at one point from a plain transient" [string trimright [ngspice::header $tt $options $env(PDK_ROOT)]]]
lappend lines ".include $netlist" "vvpwr vpwr 0 $vdd" "vvgnd vgnd 0 0"
lappend lines "vclk clk 0 pwl(0 0 [expr {1e-6 - $ramp / 2}] 0 [expr {1e-6 + $ramp / 2}] $vdd [expr {4e-6 - $ramp / 2}] $vdd\
    [expr {4e-6 + $ramp / 2}] 0 [expr {$edge_time - $ramp / 2}] 0 [expr {$edge_time + $ramp / 2}] $vdd 15e-6 $vdd)"
set instances {}
foreach constraint {setup_rise setup_fall hold_rise hold_fall} {
    lassign [split $constraint _] kind edge
    set value [expr {[dict get $values $constraint] * 1e-9}]
    foreach case {at short} {
        set moved [expr {$case eq "at" ? $value : $value - 0.3 * abs($value)}]
        set k [llength $instances]
        if {$kind eq "setup"} {
            set new [expr {$edge eq "rise"}]
            set middle [expr {$edge_time - $moved}]
            set wave "0 [expr {!$new * $vdd}] [expr {$middle - $ramp / 2}] [expr {!$new * $vdd}]\
                [expr {$middle + $ramp / 2}] [expr {$new * $vdd}] 15e-6 [expr {$new * $vdd}]"
            set expected [expr {$case eq "at" ? $new : !$new}]
        } else {
            set kept [expr {$edge eq "fall"}]
            set middle [expr {$edge_time + $moved}]
            set wave "0 [expr {!$kept * $vdd}] [expr {5.5e-6 - $ramp / 2}] [expr {!$kept * $vdd}] [expr {5.5e-6 + $ramp / 2}]\
                [expr {$kept * $vdd}] [expr {$middle - $ramp / 2}] [expr {$kept * $vdd}] [expr {$middle + $ramp / 2}]\
                [expr {!$kept * $vdd}] 15e-6 [expr {!$kept * $vdd}]"
            set expected [expr {$case eq "at" ? $kept : !$kept}]
        }
        lappend lines "vd$k d$k 0 pwl($wave)" "x$k clk d$k vgnd vgnd vpwr vpwr q$k zdg_dfc2_1" "c$k q$k 0 4f"
        lappend lines ".meas tran q$k find v(q$k) at=14e-6"
        lappend instances [list $constraint $case $expected]
    }
}
lappend lines ".tran 25n 15e-6" ".end"
set plain [write_deck [file join $scratch plain plain.spice] $lines]

# Second simulation of leakage: the two states of each corner that differ
# most, by the operating point with the latches set through nodesets, and
# read at the sources of VPWR and VPB with the rails moved down by VDD
set second {}
foreach corner $corners {
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set job [dict get $jobs leakage_$name]
    set leakage [sequential::leakage_figures test $pins [values_of $job] [dict get $job deck] $vdd]
    set ordered [lsort -real -stride 2 -index 1 $leakage]
    set states [list [lindex $ordered 0] [lindex $ordered end-1]]
    dict set second $name states $states
    dict set second $name liberty [list [lindex $ordered 1] [lindex $ordered end]]
    set lines [list "* zdg_dfc2_1 leakage of two states from the operating point" [string trimright [ngspice::header $corner $options $env(PDK_ROOT)]]]
    lappend lines ".include $netlist"
    set nodesets {}
    foreach levels $states k {0 1} {
        lassign $levels clock data stored
        set shift [expr {-$vdd}]
        lappend lines "vpwr$k vpwr$k 0 0" "vpb$k vpb$k 0 0" "vgnd$k vgnd$k 0 $shift" "vnb$k vnb$k 0 $shift"
        lappend lines "vclk$k clk$k 0 [expr {$clock * $vdd + $shift}]" "vd$k d$k 0 [expr {$data * $vdd + $shift}]"
        lappend lines "x$k clk$k d$k vgnd$k vnb$k vpb$k vpwr$k q$k zdg_dfc2_1"
        set master [expr {$clock ? $stored : $data}]
        foreach {node level} [list q$k $stored x$k.dfc20_s [expr {!$stored}] x$k.x [expr {!$master}] x$k.dfc20_xb $master] {
            lappend nodesets "v($node)=[expr {$level * $vdd + $shift}]"
        }
    }
    lappend lines ".nodeset [join $nodesets { }]" ".control" "op"
    foreach levels $states k {0 1} {
        lassign $levels clock data stored
        lappend lines "let power_$k = -(i(vpwr$k) + i(vpb$k)) * $vdd - i(vclk$k) * [expr {$clock * $vdd}] - i(vd$k) * [expr {$data * $vdd}]"
        lappend lines "let level_$k = v(q$k) + $vdd" "print power_$k" "print level_$k"
    }
    lappend lines ".endc" ".end"
    dict set second $name deck [write_deck [file join $scratch operating_$name operating.spice] $lines]
}

ngspice::run [concat [list $plain] [lmap name [dict keys $second] {dict get $second $name deck}]] 2
set read [ngspice::measurements [file rootname $plain].log [lmap instance $instances {string cat q[lsearch -exact $instances $instance]}]]

# lopsided: a swapped edge or a factor of 2 moves a value past its pair
check "setup of a falling D over twice that of a rising one" {
    expr {[dict get $values setup_fall] > 2 * [dict get $values setup_rise]}
} 1
foreach instance $instances k [lsearch -all $instances *] {
    lassign $instance constraint case expected
    set vdd [dict get $tt vdd]
    check "$constraint [expr {$case eq "at" ? "at its value" : "30 % short"}]: Q at [expr {$expected ? "1" : "0"}]" {
        expr {abs([dict get $read q$k] - $expected * $vdd) < 0.1 * $vdd}
    } 1
}

foreach name [dict keys $second] {
    set vdd [dict get [corner_named $name] vdd]
    set operating [ngspice::measurements [file rootname [dict get $second $name deck]].log {power_0 power_1 level_0 level_1}]
    check "$name leakage states differ by over 10 %" {
        lassign [dict get $second $name liberty] low high
        expr {$high > 1.1 * $low}
    } 1
    foreach levels [dict get $second $name states] liberty [dict get $second $name liberty] k {0 1} {
        set text [sequential::levels_text $pins $levels]
        check "$name operating point holds Q with $text" {
            expr {abs([dict get $operating level_$k] - [lindex $levels 2] * $vdd) < 0.1 * $vdd}
        } 1
        near "$name leakage with $text against the operating point" {set liberty} \
            [expr {[dict get $operating power_$k] * 1e12}] 0.03
    }
}
