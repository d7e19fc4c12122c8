source [file join $root char char.tcl]

set cases [file join $root tests cases]
set scratch [file join $root build test_char seq_pushout]
file delete -force $scratch
set netlist [extracted zdg_dfc2_1]
set options [toml::get [toml::read [file join $root signoff zipdelaygen.toml]] spice options]
set corners [toml::get [toml::read [file join $root signoff zipdelaygen.limits.toml]] corner]
set cell [cells::get zdg_dfc2_1]

# share of its swing that an RC has made, elapsed after a ramp starts
proc ramp_share {elapsed tau ramp} {
    if {$elapsed <= 0} {
        return 0.0
    }
    if {$elapsed <= $ramp} {
        return [expr {($elapsed - $tau * (1 - exp(-$elapsed / $tau))) / $ramp}]
    }
    return [expr {1 - $tau / $ramp * (exp($ramp / $tau) - 1) * exp(-$elapsed / $tau)}]
}

proc ramp_elapsed {share tau ramp} {
    set low 0.0
    set high [expr {$ramp + 60 * $tau}]
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {($low + $high) / 2}]
        if {[ramp_share $middle $tau $ramp] < $share} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Constraint in s of the stand-in of char_seq_curve_*.spice at which its
# regeneration takes push s. The regeneration from |x0| to 0.9 takes
# tau/2 ln(0.81 (1 - x0^2) / (0.19 x0^2)), which sets the x0 of the
# push-out, and the master's RC response to the D ramp gives the time.
proc stand_in_answer {kind edge scale ramp push} {
    set master [dict create rise [expr {100e-9 * $scale}] fall [expr {200e-9 * $scale}]]
    set regen [expr {150e-9 * $scale}]
    set ratio [expr {exp(2 * $push / $regen) * 0.19 / 0.81}]
    set x0 [expr {1 / sqrt(1 + $ratio)}]
    if {$kind eq "setup"} {
        return [expr {[ramp_elapsed [expr {(1 + $x0) / 2}] [dict get $master $edge] $ramp] - $ramp / 2}]
    }
    return [expr {$ramp / 2 - [ramp_elapsed [expr {(1 - $x0) / 2}] [dict get $master $edge] $ramp]}]
}

# constraint searches at one point, in a clock wide enough that neither width binds
proc point_searches {corner slew header path folder} {
    dict set ::char::grids [dict get $corner name] slews [list $slew]
    dict set ::char::grids [dict get $corner name] loads {4}
    set job [sequential::deck zdg_dfc2_1 $::cell $corner $header $path $folder {delay}]
    ngspice::run [list [dict get $job deck]] 1
    set values [ngspice::measurements [file rootname [dict get $job deck]].log [dict get $job names]]
    set grid [char::grid $corner]
    set references [sequential::references test $values $grid]
    set slower [expr {max([dict get $references rise 0 delay], [dict get $references fall 0 delay])}]
    set widths [dict create 0 [dict create low [expr {3 * $slower}] high [expr {2 * $slower}]]]
    set chosen [sequential::searches $grid $references constraints $widths]
    set jobs {}
    dict for {group members} [sequential::groups $chosen] {
        lappend jobs [sequential::search_deck zdg_dfc2_1 $::cell $corner $header $path $folder $group $members]
    }
    return $jobs
}

proc found {jobs} {
    set result [dict create]
    foreach job $jobs {
        set values [ngspice::measurements [file rootname [dict get $job deck]].log [dict get $job names]]
        foreach search [dict get $job searches] {
            dict set result [dict get $search kind]_[dict get $search edge] \
                [list [expr {[sequential::bisection_value test $values $search [dict get $job deck]] * 1e-9}] \
                [dict get $search last] [dict get $search delay] [dict get $values settled_[dict get $search tag]]]
        }
    }
    return $result
}

# Stand-ins at tt-like and ss-like time scales, integrated by gear. Under
# the trapezoidal rule their stiff sources put CLK to Q 1 % long and one
# constraint over a last bracket above its answer.
set saved [list $char::grids $sequential::points]
set sequential::points {0}
set stand_in [dict create]
try {
    foreach scale {tt ss} corner_name {tt_027C_0v50 ss_n40C_0v50} slew {55 3500} factor {1 100} {
        set jobs [point_searches [corner_named $corner_name] $slew "* behavioural stand-in\n.options method=gear" \
            [file join $cases char_seq_curve_$scale.spice] [file join $scratch stand_in_$scale]]
        ngspice::run [lmap job $jobs {dict get $job deck}] 2
        dict set stand_in $scale [list [found $jobs] $factor [sequential::ramp $slew]]
    }
} finally {
    lassign $saved char::grids sequential::points
}

# the passing end lies within one last bracket above the answer, and regeneration
# may take the deadline less the stand-in's settled CLK to Q
dict for {scale entry} $stand_in {
    lassign $entry results factor ramp
    foreach name {setup_rise setup_fall hold_rise hold_fall} {
        lassign [split $name _] kind edge
        lassign [dict get $results $name] value last delay settled
        set push [expr {(1 + $sequential::push_out - $sequential::history_share) * $delay - $settled}]
        set answer [stand_in_answer $kind $edge $factor $ramp $push]
        check "stand-in $scale $name [format %.4g [expr {$answer * 1e9}]] ns within one last bracket" {
            expr {$value >= $answer - 0.05 * $last && $value <= $answer + $last}
        } 1
        check "stand-in $scale $name last bracket under 1 % of CLK to Q" {expr {$last < 0.01 * $delay}} 1
    }
}
check "stand-in tt setups differ by over twice the last brackets" {
    set results [lindex [dict get $stand_in tt] 0]
    expr {abs([lindex [dict get $results setup_fall] 0] - [lindex [dict get $results setup_rise] 0]) \
        > 2 * ([lindex [dict get $results setup_fall] 1] + [lindex [dict get $results setup_rise] 1])}
} 1

# middle-point figures of a Liberty file in s
proc middle_figures {path} {
    set library [liberty::read $path]
    set top [lindex [liberty::groups $library library] 0]
    set flop [lindex [liberty::groups [lindex $top 3] cell zdg_dfc2_1] 0]
    set figures [dict create]
    foreach pin [liberty::groups [lindex $flop 3] pin] {
        foreach timing [liberty::groups [lindex $pin 3] timing] {
            set type [liberty::attribute [lindex $timing 3] timing_type]
            if {$type eq "min_pulse_width"} {
                foreach {table name} {rise_constraint high fall_constraint low} {
                    lassign [liberty::vector_values [lindex [liberty::groups [lindex $timing 3] $table] 0]] index values
                    dict set figures $name [expr {[lindex $values [expr {[llength $index] / 2}]] * 1e-9}]
                }
                continue
            }
            if {$type ni {rising_edge setup_rising hold_rising}} {
                continue
            }
            foreach {table name} {cell_rise delay_rise cell_fall delay_fall rise_constraint rise fall_constraint fall} {
                foreach group [liberty::groups [lindex $timing 3] $table] {
                    lassign [liberty::table_values $group] index1 index2 rows
                    set column [expr {[llength $index2] / 2}]
                    set row [lindex $rows [expr {[llength $index1] / 2}]]
                    set value [expr {[lindex $row $column] * 1e-9}]
                    dict set figures [expr {$type eq "rising_edge" ? $name : "[lindex [split $type _] 0]_$name"}] $value
                    if {$type eq "rising_edge"} {
                        set longest [expr {[tcl::mathfunc::max {*}[lmap row $rows {lindex $row $column}]] * 1e-9}]
                        if {![dict exists $figures slowest] || $longest > [dict get $figures slowest]} {
                            dict set figures slowest $longest
                        }
                    }
                }
            }
        }
    }
    foreach name {delay_rise delay_fall setup_rise setup_fall hold_rise hold_fall high low} {
        if {![dict exists $figures $name]} {
            error "$path: no $name of zdg_dfc2_1"
        }
    }
    return $figures
}

proc boundary_figures {path corner_name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $corner_name} {
            set figures [dict create]
            foreach {name value} [lrange $words 1 end] {
                if {![string is double -strict $value]} {
                    error "$path: $name of $corner_name is no number: $value"
                }
                dict set figures $name [expr {$value * 1e-9}]
            }
            return $figures
        }
    }
    error "$path: no line for $corner_name"
}

# second simulation of the middle point: a plain deck with the searches'
# context and one cycle at the Liberty's widths, Q read at 1.08 and 1.10 times the table
proc second_deck {corner liberty boundary folder} {
    set vdd [dict get $corner vdd]
    set slews [dict get [char::grid $corner] slews]
    set ramp [sequential::ramp [lindex $slews [lindex [char::middle [char::grid $corner]] 0]]]
    set fast [sequential::ramp [lindex $slews 0]]
    set slower [dict get $liberty slowest]
    set preset [expr {0.1 * $slower}]
    set falling [expr {$preset + 3 * $slower + 2 * [sequential::ramp [lindex $slews end]]}]
    set edge [expr {$falling + [dict get $liberty low]}]
    set closing [expr {$edge + [dict get $liberty high]}]
    set end [expr {$edge + 1.5 * $slower}]
    set step [expr {[dict get $liberty delay_fall] / 1000}]

    set clock [list 0 0]
    foreach {time level} [sequential::ramps 0 [list [list $preset $fast 1] [list $falling $ramp 0] [list $edge $ramp 1] \
            [list $closing $ramp 0]]] {
        lappend clock $time [expr {$level * $vdd}]
    }
    set lines [list "* zdg_dfc2_1 constraints at the middle point from a plain transient" \
        [string trimright [ngspice::header $corner $::options $::env(PDK_ROOT)]]]
    lappend lines ".include $::netlist" "vvpwr vpwr 0 $vdd" "vvgnd vgnd 0 0" "vclk clk 0 pwl($clock 1 0)"
    set instances {}
    foreach {case source} [list at $liberty violating $liberty boundary $boundary] {
        foreach name {setup_rise setup_fall hold_rise hold_fall} {
            lassign [split $name _] kind data_edge
            set output [expr {($kind eq "setup") == ($data_edge eq "rise") ? "rise" : "fall"}]
            set table [dict get $liberty delay_$output]
            set value [dict get $source $name]
            if {$case eq "violating"} {
                set value [expr {$value - max(0.1 * abs($value), 0.05 * $table)}]
            }
            set new [expr {$output eq "rise"}]
            set k [llength $instances]
            if {$kind eq "setup"} {
                set middle [expr {$edge - $value}]
                set wave "0 [expr {!$new * $vdd}] [expr {$middle - $ramp / 2}] [expr {!$new * $vdd}]\
                    [expr {$middle + $ramp / 2}] [expr {$new * $vdd}] 1 [expr {$new * $vdd}]"
            } else {
                set middle [expr {$edge + $value}]
                set moved [expr {($preset + $falling) / 2}]
                set wave "0 [expr {!$new * $vdd}] $moved [expr {!$new * $vdd}] [expr {$moved + $fast}] [expr {$new * $vdd}]\
                    [expr {$middle - $ramp / 2}] [expr {$new * $vdd}] [expr {$middle + $ramp / 2}] [expr {!$new * $vdd}]\
                    1 [expr {!$new * $vdd}]"
            }
            lappend lines "vd$k d$k 0 pwl($wave)" "x$k clk d$k vgnd vgnd vpwr vpwr q$k zdg_dfc2_1" "c$k q$k 0 4f"
            foreach share {1.08 1.10} {
                lappend lines ".meas tran q${k}_[string map {. _} $share] find v(q$k) at=[expr {$edge + $share * $table}]"
            }
            lappend instances [dict create case $case name $name output $output table $table value $value k $k]
        }
    }
    lappend lines ".tran $step $end 0 $step" ".end"
    return [list [write_deck [file join $folder second.spice] $lines] $instances]
}

# past 50 % towards the level that Q must take
proc moved {volts output vdd} {
    return [expr {$output eq "rise" ? $volts > $vdd / 2 : $volts < $vdd / 2}]
}

set seconds [dict create]
foreach corner $corners {
    set name [dict get $corner name]
    set liberty [middle_figures [file join $root lib zipdelaygen__$name.lib]]
    set boundary [boundary_figures [file join $cases flop_capture_boundary.txt] $name]
    dict set seconds $name [concat [second_deck $corner $liberty $boundary [file join $scratch second_$name]] [list $liberty]]
}
ngspice::run [lmap name [dict keys $seconds] {lindex [dict get $seconds $name] 0}] 2

foreach corner_name [dict keys $seconds] {
    lassign [dict get $seconds $corner_name] deck instances liberty
    set vdd [dict get [corner_named $corner_name] vdd]
    set names {}
    foreach instance $instances {
        set k [dict get $instance k]
        lappend names q${k}_1_08 q${k}_1_10
    }
    set read [ngspice::measurements [file rootname $deck].log $names]
    set boundary_misses 0
    foreach instance $instances {
        dict with instance {}
        set by_108 [moved [dict get $read q${k}_1_08] $output $vdd]
        set by_110 [moved [dict get $read q${k}_1_10] $output $vdd]
        switch $case {
            at {
                check "$corner_name $name at the Liberty value: CLK to Q within 1.10 times the table" {set by_110} 1
            }
            violating {
                check "$corner_name $name on the violating side: CLK to Q over 1.08 times the table" {set by_108} 0
            }
            boundary {
                incr boundary_misses [expr {!$by_110}]
            }
        }
    }
    check "$corner_name capture boundary of the old definition fails the 1.10 test" {expr {$boundary_misses > 0}} 1
}
