namespace eval sequential {}

# grid slews of the constraint, pulse-width and input energy tables
set sequential::points {0 3 6}

# halvings of each bisection once both ends of its bracket are tried
set sequential::halvings 8

# Q of a trial must pass 50 % within this many CLK-to-Q delays of the clock
# edge; the delay is that of the table at the same clock slew and the middle
# load. Near the boundary the delay grows without bound, and at four times
# it the data edge lies within a few percent of the point where the flop
# stores the other level.
set sequential::late 4.0

# time steps per settling time of Q (per phase for constraint trials):
# delay tables, bisection trials, input runs
set sequential::steps {delay 200 trial 70 input 200}

# Leakage is averaged over the second half of a quiet time this long (s)
# after the state is clocked in. The nodes between two off devices settle
# through leakage alone, in up to seconds at ss. The steps are those of the
# whole run and the points of the clock before the quiet time.
set sequential::quiet 1000
set sequential::leakage_steps 200

proc sequential::ramp {slew} {
    return [expr {$slew * 1e-9 / 0.6}]
}

# Time in s that Q takes to settle after its clock edge, by the slower edge.
# The grid's settle time per fF is taken over 10 fF more than the load,
# because the clock inverters and latches ahead of Q delay it by about four
# times the time that an inverter takes to charge 1 fF.
proc sequential::settle {grid load} {
    set settle [dict get $grid settle]
    return [expr {max([dict get $settle rise], [dict get $settle fall]) * ($load + 10) * 1e-9}]
}

# time unit of a constraint trial: both ramps twice, and the settling of Q
proc sequential::phase {grid clock data load} {
    return [expr {2 * $clock + 2 * $data + [sequential::settle $grid $load]}]
}

# time after the clock edge of a trial, long enough for the deadline and a
# settled Q after it
proc sequential::tail {clock settle} {
    return [expr {2.5 * $clock + 1.5 * $settle}]
}

proc sequential::pins {name cell} {
    set ff [dict get $cell ff]
    set options [lrange $ff 2 end]
    set state [lindex $ff 0]
    set outputs [dict keys [dict get $cell outputs]]
    if {[llength $outputs] != 1 || [dict get $cell outputs [lindex $outputs 0] function] ne $state} {
        error "$name: only a flop with one output that shows [lindex $ff 0] is characterised so far"
    }
    if {[llength [dict get $cell inputs]] != 2} {
        error "$name: only a flop with a clock and a data input is characterised so far"
    }
    return [dict create clock [dict get $options clocked_on] data [dict get $options next_state] output [lindex $outputs 0]]
}

# PWL points from a level and edges {time of 50 % crossing, ramp, next level}
proc sequential::wave {vdd level edges end} {
    set points [list 0 [char::value [expr {$level * $vdd}]]]
    set last 0
    foreach edge $edges {
        lassign $edge middle ramp next
        set start [expr {$middle - $ramp / 2.0}]
        if {$start <= $last} {
            error "edges of a waveform overlap at [char::value $start] s"
        }
        set last [expr {$middle + $ramp / 2.0}]
        lappend points [char::value $start] [char::value [expr {$level * $vdd}]] \
            [char::value $last] [char::value [expr {$next * $vdd}]]
        set level $next
    }
    if {$end <= $last} {
        error "a waveform ends at [char::value $end] s, before its last edge"
    }
    lappend points [char::value $end] [char::value [expr {$level * $vdd}]]
    return $points
}

# Extra points every until/count s up to until, on the lines between the
# points given. Each point of a PWL source is a breakpoint, so that the
# edges that set a state are followed closely while the time step of the
# quiet time after them grows freely.
proc sequential::paced {points until count} {
    set result [lrange $points 0 1]
    foreach {time value} [lrange $points 2 end] {
        lassign [lrange $result end-1 end] last level
        for {set k 1} {$k < $count} {incr k} {
            set extra [expr {$until * $k / $count}]
            if {$extra > $last && $extra < $time} {
                lappend result [char::value $extra] [char::value [expr {$level + ($value - $level) * ($extra - $last) / ($time - $last)}]]
            }
        }
        lappend result $time $value
    }
    return $result
}

proc sequential::source {node points} {
    return [list "alter @v$node\[dc\] = [lindex $points 1]" "alter @v$node\[pwl\] = \[ $points \]"]
}

# Pass test of one trial, in ngspice's control language, leaving 1 or 0 in
# vector result. The trial passes when Q (node) has crossed 50 % towards
# level by the deadline (a vector), stays past 50 % until finish, and ends
# within 10 % of that rail. A capture later than the deadline is a failure.
proc sequential::capture {result node level deadline finish vdd} {
    set half [char::value [expr {0.5 * $vdd}]]
    set finish [char::value $finish]
    set lines [list "if $deadline ge $finish" "echo Error: deadline of $result past the end of its run" "end"]
    if {$level} {
        lappend lines "meas tran ${result}_worst min v($node) from=\$&$deadline to=$finish"
        lappend lines "meas tran ${result}_last find v($node) at=$finish"
        lappend lines "let $result = (${result}_worst gt $half) and (${result}_last gt [char::value [expr {0.9 * $vdd}]])"
    } else {
        lappend lines "meas tran ${result}_worst max v($node) from=\$&$deadline to=$finish"
        lappend lines "meas tran ${result}_last find v($node) at=$finish"
        lappend lines "let $result = (${result}_worst lt $half) and (${result}_last lt [char::value [expr {0.1 * $vdd}]])"
    }
    return $lines
}

# Bisection between a failing lower and a passing upper value. trial is a
# command prefix that takes the name of the vector to try and returns lines
# that set vector pass. Both ends are tried first, and the halvings run only
# if the upper passes and the lower fails; upper_TAG and lower_TAG print
# their verdicts and high_TAG the least passing value found.
proc sequential::bisect {tag lower upper trial} {
    set value value_$tag
    set lines [list "let $value = [char::value $upper]"]
    lappend lines {*}[{*}$trial $value] "let upper_$tag = pass"
    lappend lines "let $value = [char::value $lower]"
    lappend lines {*}[{*}$trial $value] "let lower_$tag = pass"
    lappend lines "let low_$tag = [char::value $lower]" "let high_$tag = [char::value $upper]"
    lappend lines "if upper_$tag and not lower_$tag" "repeat $sequential::halvings"
    lappend lines "let $value = (low_$tag + high_$tag) / 2"
    lappend lines {*}[{*}$trial $value]
    lappend lines "if pass" "let high_$tag = $value" "else" "let low_$tag = $value" "end"
    lappend lines "end" "end"
    lappend lines "print upper_$tag" "print lower_$tag" "print high_$tag"
    return $lines
}

# vectors that must outlive the plot of one transient: ngspice keeps those
# made before the first analysis
proc sequential::persistent {tag} {
    return [lmap name {value upper lower low high} {string cat "let ${name}_$tag = 0"}]
}

# bisections of one cell at one corner: setup and hold of each data edge at
# every pair of data and clock slews, then high and low pulses for each Q edge
proc sequential::bisections {grid} {
    set slews [dict get $grid slews]
    set list {}
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            foreach data $sequential::points k1 [lsearch -all $sequential::points *] {
                foreach clock $sequential::points k2 [lsearch -all $sequential::points *] {
                    lappend list [dict create tag ${kind}_${edge}_${k1}_$k2 kind $kind edge $edge \
                        data_slew [lindex $slews $data] clock_slew [lindex $slews $clock] point $clock row $k1 column $k2]
                }
            }
        }
    }
    foreach kind {high low} {
        foreach edge {rise fall} {
            foreach clock $sequential::points k [lsearch -all $sequential::points *] {
                lappend list [dict create tag ${kind}_${edge}_$k kind $kind edge $edge \
                    data_slew [lindex $slews $clock] clock_slew [lindex $slews $clock] point $clock row $k column 0]
            }
        }
    }
    return $list
}

# leakage states, clock first, with the output last
proc sequential::states {pins} {
    return [cells::combinations [list [dict get $pins clock] [dict get $pins data] [dict get $pins output]]]
}

# input runs: each data state of the clock and each stored level under the clock
proc sequential::input_runs {pins} {
    set list {}
    foreach pin [list [dict get $pins data] [dict get $pins clock]] {
        foreach level {0 1} {
            foreach point $sequential::points k [lsearch -all $sequential::points *] {
                lappend list [dict create pin $pin level $level point $point column $k \
                    tag [char::node $pin]_${level}_$k]
            }
        }
    }
    return $list
}

# what every part of a deck needs of one cell at one corner
proc sequential::context {name cell corner netlist} {
    set grid [char::grid $corner]
    set vdd [dict get $corner vdd]
    set pins [sequential::pins $name $cell]
    set slews [dict get $grid slews]
    foreach point $sequential::points {
        if {$point < 0 || $point >= [llength $slews]} {
            error "$name: constraint point $point is outside the [llength $slews] slews of [dict get $corner name]"
        }
    }
    lassign [char::middle $grid] middle_slew middle_load
    set wiring [char::supply_sources $name $cell $netlist $vdd]
    return [dict create name $name grid $grid vdd $vdd half [char::value [expr {0.5 * $vdd}]] pins $pins \
        clock [char::node [dict get $pins clock]] data [char::node [dict get $pins data]] \
        out [char::node [dict get $pins output]] slews $slews loads [dict get $grid loads] \
        middle_slew $middle_slew middle_load $middle_load load [lindex [dict get $grid loads] $middle_load] \
        fast [sequential::ramp [lindex $slews 0]] wiring $wiring supply_current [join [dict get $wiring powered] " + "]]
}

# Deck of one flop at one corner, one ngspice process: the CLK to Q tables,
# leakage, input runs and the bisections, in that order, since the
# bisections take their deadlines from the tables. parts may leave some out.
proc sequential::deck {name cell corner header netlist folder {parts {delay leakage input constraint pulse}}} {
    set context [sequential::context $name $cell $corner $netlist]
    dict with context {}
    set bisections {}
    foreach bisection [sequential::bisections $grid] {
        if {[dict get {setup constraint hold constraint high pulse low pulse} [dict get $bisection kind]] in $parts} {
            lappend bisections $bisection
        }
    }

    set lines [list "$name at [dict get $corner name], written by char/sequential.tcl"]
    lappend lines [string trimright $header]
    lappend lines ".include [file normalize $netlist]"
    lappend lines {*}[dict get $wiring sources]
    lappend lines "xdut [dict get $wiring nodes] $name"
    lappend lines "v$clock $clock 0 dc 0 pwl(0 0 1e-9 0)" "v$data $data 0 dc 0 pwl(0 0 1e-9 0)"
    lappend lines "cl $out 0 1e-15"
    lappend lines ".control"
    lappend lines "let pass = 0"
    foreach point [lsort -unique $sequential::points] {
        lappend lines "let reference_rise_$point = 0" "let reference_fall_$point = 0"
    }
    foreach bisection $bisections {
        lappend lines {*}[sequential::persistent [dict get $bisection tag]]
    }

    set names {}
    foreach part {delay leakage input} {
        if {$part in $parts} {
            lassign [sequential::${part}_part $context] more found
            lappend lines {*}$more
            lappend names {*}$found
        }
    }
    set planned {}
    foreach bisection $bisections {
        lassign [sequential::bisection_part $context $bisection] more bisection
        lappend lines {*}$more
        lappend names upper_[dict get $bisection tag] lower_[dict get $bisection tag] high_[dict get $bisection tag]
        lappend planned $bisection
    }
    lappend lines ".endc" ".end"

    set path [file join $folder $name.spice]
    file mkdir $folder
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [dict create deck $path names $names pins $pins bisections $planned parts $parts]
}

# CLK to Q: a fast clock pulse stores 0 while D rises, Q rises at the next
# edge, D falls, and Q falls at the one after. Only these two edges take the
# table's slew.
proc sequential::delay_part {context} {
    dict with context {}
    set lines {}
    set names {}
    foreach slew $slews i [lsearch -all $slews *] {
        set ramp [sequential::ramp $slew]
        foreach capacitance $loads j [lsearch -all $loads *] {
            set settle [sequential::settle $grid $capacitance]
            set window [expr {$ramp + $settle}]
            set step [expr {$settle / [dict get $sequential::steps delay]}]
            set stored [expr {0.1 * $settle + $fast / 2}]
            set first [expr {$stored + 1.5 * $settle + $ramp / 2}]
            set falling [expr {$first - $ramp / 2 + $window + $fast / 2}]
            set second [expr {$falling + $fast / 2 + $settle + $ramp / 2}]
            set end [expr {$second - $ramp / 2 + $window}]
            lappend lines "alter cl [char::value [expr {$capacitance * 1e-15}]]"
            lappend lines {*}[sequential::source $clock [sequential::wave $vdd 0 [list [list $stored $fast 1] \
                [list [expr {$stored + $settle / 2}] $fast 0] [list $first $ramp 1] [list $falling $fast 0] \
                [list $second $ramp 1]] $end]]
            lappend lines {*}[sequential::source $data [sequential::wave $vdd 0 [list \
                [list [expr {$stored + $settle / 4}] $fast 1] [list [expr {$falling + $fast}] $fast 0]] $end]]
            lappend lines "tran [char::value $step] [char::value $end] 0 [char::value $step]"
            lappend lines "let supply_current = $supply_current"
            foreach edge {rise fall} edge_time [list $first $second] {
                set tag ${edge}_${i}_$j
                set from [expr {$edge_time - $ramp / 2}]
                set to [expr {$from + $window}]
                set start [expr {($edge eq "rise" ? 0.2 : 0.8) * $vdd}]
                set stop [expr {($edge eq "rise" ? 0.8 : 0.2) * $vdd}]
                lappend lines "meas tran delay_$tag trig v($clock) val=$half rise=1 td=[char::value $from]\
                    targ v($out) val=$half $edge=1 td=[char::value $from]"
                lappend lines "meas tran slew_$tag trig v($out) val=[char::value $start] $edge=1 td=[char::value $from]\
                    targ v($out) val=[char::value $stop] $edge=1 td=[char::value $from]"
                lappend lines "meas tran final_$tag find v($out) at=[char::value [expr {$to - $step}]]"
                lappend lines "meas tran charge_$tag integ supply_current from=[char::value $from] to=[char::value $to]"
                lappend names delay_$tag slew_$tag final_$tag charge_$tag
                if {$j == $middle_load && $i in $sequential::points} {
                    lappend lines "let reference_${edge}_$i = delay_$tag"
                }
            }
            lappend lines "destroy all"
        }
    }
    return [list $lines $names]
}

# leakage: a fast clock edge stores Q, D takes its level, and the cell stays quiet
proc sequential::leakage_part {context} {
    dict with context {}
    set lines {}
    set names {}
    set settle [sequential::settle $grid $load]
    set stored [expr {0.1 * $settle + $fast / 2}]
    set settled [expr {$stored + 2 * $settle}]
    set end [expr {$settled + $sequential::quiet}]
    set sources [concat [dict get $wiring returned] [list "i(v$clock)" "i(v$data)"]]
    set last [expr {[llength $sources] - 1}]
    set ground [lrange [lsearch -all $sources *] 0 end-2]
    foreach levels [sequential::states $pins] n [lsearch -all [sequential::states $pins] *] {
        lassign [dict values $levels] level_clock level_data level_out
        set clock_edges [list [list $stored $fast 1]]
        if {!$level_clock} {
            lappend clock_edges [list [expr {$stored + $settle / 2}] $fast 0]
        }
        set data_edges {}
        if {$level_data != $level_out} {
            lappend data_edges [list [expr {$stored + $settle}] $fast $level_data]
        }
        lappend lines {*}[sequential::source $clock [sequential::paced [sequential::wave $vdd 0 $clock_edges $end] \
            $settled $sequential::leakage_steps]]
        lappend lines {*}[sequential::source $data [sequential::wave $vdd $level_out $data_edges $end]]
        lappend lines "tran [char::value [expr {$end / $sequential::leakage_steps}]] [char::value $end]"
        foreach current $sources k [lsearch -all $sources *] {
            lappend lines "meas tran quiet_${n}_$k avg $current from=[char::value [expr {$settled + $sequential::quiet / 2}]]\
                to=[char::value $end]"
        }
        lappend lines "meas tran level_$n find v($out) at=[char::value $end]"
        lappend lines "let leakage_$n = -([join [lmap k $ground {string cat quiet_${n}_$k}] { + }]) * $vdd\
            + quiet_${n}_[expr {$last - 1}] * ([expr {$level_clock * $vdd - $vdd}])\
            + quiet_${n}_$last * ([expr {$level_data * $vdd - $vdd}])"
        lappend lines "print leakage_$n" "destroy all"
        lappend names leakage_$n level_$n
    }
    return [list $lines $names]
}

# inputs: D moves under each clock level, CLK with D and Q equal; a fast clock pulse stores Q first
proc sequential::input_part {context} {
    dict with context {}
    set lines {}
    set names {}
    foreach run [sequential::input_runs $pins] {
        set pin [dict get $run pin]
        set level [dict get $run level]
        set tag [dict get $run tag]
        set ramp [sequential::ramp [lindex $slews [dict get $run point]]]
        set settle [sequential::settle $grid $load]
        set window [expr {$ramp + $settle}]
        set step [expr {$settle / [dict get $sequential::steps input]}]
        set stored [expr {0.1 * $settle + $fast / 2}]
        set first [expr {$stored + $settle + $ramp / 2}]
        set second [expr {$first + $window}]
        set end [expr {$second - $ramp / 2 + $window}]
        if {$pin eq [dict get $pins data]} {
            set clock_edges [list [list $stored $fast 1]]
            if {!$level} {
                lappend clock_edges [list [expr {$stored + $settle / 2}] $fast 0]
            }
            lappend lines {*}[sequential::source $clock [sequential::wave $vdd 0 $clock_edges $end]]
            lappend lines {*}[sequential::source $data [sequential::wave $vdd 0 \
                [list [list $first $ramp 1] [list $second $ramp 0]] $end]]
        } else {
            lappend lines {*}[sequential::source $clock [sequential::wave $vdd 0 [list [list $stored $fast 1] \
                [list [expr {$stored + $settle / 2}] $fast 0] [list $first $ramp 1] [list $second $ramp 0]] $end]]
            lappend lines {*}[sequential::source $data [sequential::wave $vdd $level {} $end]]
        }
        lappend lines "alter cl [char::value [expr {$load * 1e-15}]]"
        lappend lines "tran [char::value $step] [char::value $end] 0 [char::value $step]"
        lappend lines "let supply_current = $supply_current"
        foreach edge {rise fall} edge_time [list $first $second] {
            set from [expr {$edge_time - $ramp / 2}]
            set to [expr {$from + $window}]
            lappend lines "meas tran charge_${tag}_$edge integ supply_current from=[char::value $from] to=[char::value $to]"
            lappend names charge_${tag}_$edge
            if {[dict get $run point] == $middle_slew} {
                lappend lines "meas tran input_${tag}_$edge integ i(v[char::node $pin]) from=[char::value $from] to=[char::value $to]"
                lappend names input_${tag}_$edge
            }
        }
        lappend lines "destroy all"
    }
    return [list $lines $names]
}

# one bisection, and the bisection with its bracket
proc sequential::bisection_part {context bisection} {
    dict with context {}
    set data_ramp [sequential::ramp [dict get $bisection data_slew]]
    set clock_ramp [sequential::ramp [dict get $bisection clock_slew]]
    set phase [sequential::phase $grid $clock_ramp $data_ramp $load]
    set settle [sequential::settle $grid $load]
    set lines [list "alter cl [char::value [expr {$load * 1e-15}]]"]
    switch [dict get $bisection kind] {
        setup - hold {
            set step [expr {$phase / [dict get $sequential::steps trial]}]
            set stored [expr {0.1 * $settle + $fast / 2}]
            set edge_time [expr {$stored + 0.75 * $settle + $fast / 2 + 0.25 * $phase + $data_ramp / 2}]
            set end [expr {$edge_time + $data_ramp + [sequential::tail $clock_ramp $settle]}]
            lappend lines {*}[sequential::source $clock [sequential::wave $vdd 0 [list [list $stored $fast 1] \
                [list [expr {$stored + $settle / 2}] $fast 0] [list $edge_time $clock_ramp 1]] $end]]
            set times [list $stored $settle $fast $edge_time $end $step]
            if {[dict get $bisection kind] eq "setup"} {
                set trial [list sequential::setup_trial $bisection $vdd $times]
                lassign [list [expr {-0.125 * $phase}] [expr {0.25 * $phase}]] lower upper
            } else {
                set trial [list sequential::hold_trial $bisection $vdd $times]
                lassign [list [expr {-0.25 * $phase}] [expr {0.125 * $phase}]] lower upper
            }
        }
        high - low {
            set step [expr {(2 * $clock_ramp + $settle) / [dict get $sequential::steps trial]}]
            set trial [list sequential::pulse_trial $bisection $vdd $fast $settle $step]
            lassign [list [expr {1.01 * $clock_ramp}] [sequential::widest_pulse $clock_ramp $settle]] lower upper
        }
    }
    lappend trial $clock $data $out
    lappend lines {*}[sequential::bisect [dict get $bisection tag] $lower $upper $trial]
    return [list $lines [dict merge $bisection [dict create lower $lower upper $upper]]]
}

# A fast clock pulse stores the old level, which D keeps until it moves to
# the new one value before the clock edge.
proc sequential::setup_trial {bisection vdd times clock data out value} {
    lassign $times stored settle fast edge_time end step
    set ramp [sequential::ramp [dict get $bisection data_slew]]
    set new [expr {[dict get $bisection edge] eq "rise"}]
    set old [expr {!$new}]
    set lines [list "let start = [char::value [expr {$edge_time - $ramp / 2}]] - $value" "let stop = start + [char::value $ramp]"]
    lappend lines "alter @v$data\[dc\] = [char::value [expr {$old * $vdd}]]"
    lappend lines "alter @v$data\[pwl\] = \[ 0 [char::value [expr {$old * $vdd}]] \$&start [char::value [expr {$old * $vdd}]]\
        \$&stop [char::value [expr {$new * $vdd}]] [char::value $end] [char::value [expr {$new * $vdd}]] \]"
    return [concat $lines [sequential::trial_end $bisection $vdd $edge_time $end $step $out $new]]
}

# A fast clock pulse stores the other level, so that Q must move. D then
# takes the level to store, and leaves it value after the clock edge.
proc sequential::hold_trial {bisection vdd times clock data out value} {
    lassign $times stored settle fast edge_time end step
    set ramp [sequential::ramp [dict get $bisection data_slew]]
    set late [expr {[dict get $bisection edge] eq "rise"}]
    set kept [expr {!$late}]
    set taken [sequential::wave $vdd $late [list [list [expr {$stored + $settle / 4}] $fast $kept]] $end]
    set lines [list "let start = [char::value [expr {$edge_time - $ramp / 2}]] + $value" "let stop = start + [char::value $ramp]"]
    lappend lines "alter @v$data\[dc\] = [char::value [expr {$late * $vdd}]]"
    lappend lines "alter @v$data\[pwl\] = \[ [lrange $taken 0 end-2] \$&start [char::value [expr {$kept * $vdd}]]\
        \$&stop [char::value [expr {$late * $vdd}]] [char::value $end] [char::value [expr {$late * $vdd}]] \]"
    return [concat $lines [sequential::trial_end $bisection $vdd $edge_time $end $step $out $kept]]
}

proc sequential::trial_end {bisection vdd edge_time end step out level} {
    set edge [expr {$level ? "rise" : "fall"}]
    set lines [list "tran [char::value $step] [char::value $end] 0 [char::value $step]"]
    lappend lines "let deadline = [char::value $edge_time] + $sequential::late * reference_${edge}_[dict get $bisection point]"
    lappend lines {*}[sequential::capture pass $out $level deadline [expr {$end - $step}] $vdd]
    lappend lines "destroy all"
    return $lines
}

# A fast clock pulse stores the old level and D takes the new one. A high
# pulse of the tried width must pass it to Q; a low pulse, after D has moved
# under a high clock, must take it into the master before CLK rises again.
# Only the edges of the tried pulse take the table's slew.
proc sequential::pulse_trial {bisection vdd fast settle step clock data out value} {
    set ramp [sequential::ramp [dict get $bisection clock_slew]]
    set new [expr {[dict get $bisection edge] eq "rise"}]
    set old [expr {!$new}]
    set top [char::value $vdd]
    set stored [expr {0.1 * $settle + $fast / 2}]
    set widest [sequential::widest_pulse $ramp $settle]
    if {[dict get $bisection kind] eq "high"} {
        set pulse [expr {$stored + $settle + $ramp / 2}]
        set end [expr {$pulse + [sequential::tail $ramp $settle]}]
        set fixed [sequential::wave $vdd 0 [list [list $stored $fast 1] [list [expr {$stored + $settle / 2}] $fast 0] \
            [list $pulse $ramp 1]] $end]
        set lines [list "let start = [char::value [expr {$pulse - $ramp / 2}]] + $value" "let stop = start + [char::value $ramp]"]
        lappend lines "alter @v$clock\[pwl\] = \[ [lrange $fixed 0 end-2] \$&start $top \$&stop 0 [char::value $end] 0 \]"
        lappend lines {*}[sequential::source $data [sequential::wave $vdd $old \
            [list [list [expr {$stored + 0.75 * $settle}] $fast $new]] $end]]
        lappend lines "let deadline = [char::value $pulse] + $sequential::late * reference_[dict get $bisection edge]_[dict get $bisection point]"
    } else {
        set pulse [expr {$stored + $settle + $ramp / 2}]
        set end [expr {$pulse + $widest + [sequential::tail $ramp $settle]}]
        set fixed [sequential::wave $vdd 0 [list [list $stored $fast 1] [list $pulse $ramp 0]] $end]
        set lines [list "let start = [char::value [expr {$pulse - $ramp / 2}]] + $value" "let stop = start + [char::value $ramp]"]
        lappend lines "alter @v$clock\[pwl\] = \[ [lrange $fixed 0 end-2] \$&start 0 \$&stop $top [char::value $end] $top \]"
        lappend lines {*}[sequential::source $data [sequential::wave $vdd $old \
            [list [list [expr {$stored + $settle / 2}] $fast $new]] $end]]
        lappend lines "let deadline = [char::value $pulse] + $value + $sequential::late * reference_[dict get $bisection edge]_[dict get $bisection point]"
    }
    lappend lines "tran [char::value $step] [char::value $end] 0 [char::value $step]"
    lappend lines {*}[sequential::capture pass $out $new deadline [expr {$end - $step}] $vdd]
    lappend lines "destroy all"
    return $lines
}

# widest pulse that a bisection tries
proc sequential::widest_pulse {ramp settle} {
    return [expr {$ramp + $settle / 2}]
}

proc sequential::levels_text {pins levels} {
    return [join [lmap {pin level} [sequential::named $pins $levels] {string cat "$pin = $level"}] ", "]
}

# levels of clock, data and output as a dict by pin
proc sequential::named {pins levels} {
    set named {}
    foreach key {clock data output} level $levels {
        lappend named [dict get $pins $key] $level
    }
    return $named
}

# Leakage in pW by the levels of clock, data and output, each state's
# stored level checked at the end of its quiet time. The figure of a state
# is the power of every source, the inputs' included, from the currents of
# the sources at 0 V.
proc sequential::leakage_figures {title pins values deck vdd} {
    set leakage [dict create]
    foreach levels [sequential::states $pins] n [lsearch -all [sequential::states $pins] *] {
        set levels [dict values $levels]
        set level [dict get $values level_$n]
        if {abs($level - [lindex $levels 2] * $vdd) > 0.1 * $vdd} {
            error "$title: Q is [char::value $level] V at the end of the leakage run with\
                [sequential::levels_text $pins $levels] in deck $deck"
        }
        set power [expr {-[dict get $values leakage_$n] * 1e12}]
        if {$power <= 0} {
            error "$title: leakage with [sequential::levels_text $pins $levels] is $power pW in deck $deck"
        }
        dict set leakage $levels $power
    }
    return $leakage
}

# Result of one bisection in ns. The passing end of the bracket must pass,
# and the failing end of a constraint must fail. A pulse that works at the
# narrowest width tried, the ramp of its edges, is given that width.
proc sequential::bisection_value {title values bisection deck} {
    dict with bisection {}
    set text "$title: $kind of [expr {$kind in {setup hold} ? "D $edge" : "CLK for Q $edge"}],\
        data slew $data_slew ns and clock slew $clock_slew ns,"
    if {[dict get $values upper_$tag] != 1} {
        error "$text fails at [char::value [expr {$upper * 1e9}]] ns, the passing end of its bracket, in deck $deck"
    }
    if {[dict get $values lower_$tag] == 0} {
        return [expr {[dict get $values high_$tag] * 1e9}]
    }
    if {$kind in {setup hold}} {
        error "$text passes at [char::value [expr {$lower * 1e9}]] ns, the failing end of its bracket, in deck $deck"
    }
    return [expr {$lower * 1e9}]
}

# liberty figures of one flop at one corner from its deck's output
proc sequential::figures {name cell corner job} {
    set grid [char::grid $corner]
    set vdd [dict get $corner vdd]
    set deck [dict get $job deck]
    set values [ngspice::measurements [file rootname $deck].log [dict get $job names]]
    set pins [dict get $job pins]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    lassign [char::middle $grid] middle_slew middle_load
    set load [lindex $loads $middle_load]
    set title "$name at [dict get $corner name]"

    set leakage [sequential::leakage_figures $title $pins $values $deck $vdd]
    set states {}
    dict for {levels power} $leakage {
        lappend states [cells::when [sequential::named $pins $levels]] $power
    }

    # CLK to Q; energy less the leakage of the state after the edge, and less CV2 of a rising Q
    set tables [dict create]
    foreach edge {rise fall} {
        set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
        set after [expr {$edge eq "rise" ? {1 1 1} : {1 0 0}}]
        foreach quantity {delay slew energy} {
            dict set tables $edge $quantity {}
        }
        foreach slew $slews i [lsearch -all $slews *] {
            set ramp [sequential::ramp $slew]
            set rows [dict create delay {} slew {} energy {}]
            foreach capacitance $loads j [lsearch -all $loads *] {
                set tag ${edge}_${i}_$j
                set window [expr {$ramp + [sequential::settle $grid $capacitance]}]
                set final [dict get $values final_$tag]
                if {abs($final - $rail) > 0.02 * $vdd} {
                    error "$name: Q $edge not settled at the end of its window ($final V) at point ${i}_$j in deck $deck"
                }
                dict lappend rows delay [expr {[dict get $values delay_$tag] * 1e9}]
                dict lappend rows slew [expr {[dict get $values slew_$tag] * 1e9}]
                set energy [expr {-[dict get $values charge_$tag] * $vdd - [dict get $leakage $after] * 1e-12 * $window}]
                if {$edge eq "rise"} {
                    set energy [expr {$energy - $capacitance * 1e-15 * $vdd * $vdd}]
                }
                dict lappend rows energy [expr {$energy * 1e15}]
            }
            dict for {quantity row} $rows {
                dict set tables $edge $quantity [concat [dict get $tables $edge $quantity] [list $row]]
            }
        }
    }
    set arc [dict create from [dict get $pins clock] to [dict get $pins output] sense non_unate type rising_edge]
    foreach edge {rise fall} {
        dict for {quantity rows} [dict get $tables $edge] {
            dict set arc [char::table_name $quantity $edge] $rows
        }
    }

    # inputs: energy of each edge, and capacitance at the middle slew, the greater of the two levels
    set index [lmap point $sequential::points {lindex $slews $point}]
    set inputs [dict create]
    foreach pin [dict get $cell inputs] {
        dict set inputs $pin [dict create rise_capacitance {} fall_capacitance {} power {}]
    }
    set energies [dict create]
    foreach run [sequential::input_runs $pins] {
        set pin [dict get $run pin]
        set level [dict get $run level]
        set tag [dict get $run tag]
        set window [expr {[sequential::ramp [lindex $slews [dict get $run point]]] + [sequential::settle $grid $load]}]
        foreach edge {rise fall} {
            if {$pin eq [dict get $pins data]} {
                set after [list $level [expr {$edge eq "rise"}] 0]
            } else {
                set after [list [expr {$edge eq "rise"}] $level $level]
            }
            set energy [expr {-[dict get $values charge_${tag}_$edge] * $vdd - [dict get $leakage $after] * 1e-12 * $window}]
            dict lappend energies [list $pin $level $edge] [expr {$energy * 1e15}]
            if {[dict get $run point] == $middle_slew} {
                set charge [dict get $values input_${tag}_$edge]
                set capacitance [expr {($edge eq "rise" ? -$charge : $charge) / $vdd * 1e15}]
                dict with inputs $pin {
                    lappend ${edge}_capacitance $capacitance
                }
            }
        }
    }
    dict for {pin info} $inputs {
        foreach edge {rise fall} {
            if {[llength [dict get $info ${edge}_capacitance]] == 0} {
                error "$name: no capacitance of input $pin is measured"
            }
            dict set inputs $pin ${edge}_capacitance [tcl::mathfunc::max {*}[dict get $info ${edge}_capacitance]]
        }
        foreach level {0 1} {
            if {$pin eq [dict get $pins data]} {
                set when [cells::when [list [dict get $pins clock] $level]]
            } else {
                set when [cells::when [list [dict get $pins data] $level [dict get $pins output] $level]]
            }
            dict with inputs $pin {
                lappend power [dict create when $when index $index \
                    rise [dict get $energies [list $pin $level rise]] fall [dict get $energies [list $pin $level fall]]]
            }
        }
    }
    dict set inputs [dict get $pins clock] clock 1

    # constraints and pulse widths
    set found [dict create]
    foreach bisection [dict get $job bisections] {
        dict with bisection {}
        dict set found $kind $edge $row $column [sequential::bisection_value $title $values $bisection $deck]
    }
    set constraints {}
    foreach kind {setup hold} {
        set group [dict create type ${kind}_rising related [dict get $pins clock] index1 $index index2 $index]
        foreach edge {rise fall} {
            set rows {}
            foreach k1 [lsearch -all $index *] {
                lappend rows [lmap k2 [lsearch -all $index *] {dict get $found $kind $edge $k1 $k2}]
            }
            dict set group ${edge}_constraint $rows
        }
        lappend constraints $group
    }
    dict set inputs [dict get $pins data] constraints $constraints
    set widths [dict create index $index]
    foreach kind {high low} {
        dict set widths $kind [lmap k [lsearch -all $index *] {
            sequential::widest [dict get $found $kind rise $k 0] [dict get $found $kind fall $k 0]
        }]
    }
    dict set inputs [dict get $pins clock] widths $widths

    return [dict create leakage $states inputs $inputs outputs [dict get $cell outputs] timing [list $arc] \
        ff [dict get $cell ff]]
}

# a pulse must be wide enough for either level of Q
proc sequential::widest {rise fall} {
    return [expr {max($rise, $fall)}]
}
