namespace eval sequential {}

# input table slew points
set sequential::points {0 3 6}

# push-out, search resolution, time steps per last bracket
set sequential::push_out 0.1
set sequential::resolution 0.01
set sequential::bracket_steps 10

# settled CLK to Q tolerance
set sequential::settled_error 0.05

# push-out kept for the clock's history: the high phase before a cycle at
# both minimum widths moved its CLK to Q by up to 1.7 % of the table
set sequential::history_share 0.02

# push-out taken by the low width alone and by both widths, D settled. STA
# checks the widths, setup and hold apart, so setup and hold are searched in
# a clock at both widths and take the rest.
set sequential::width_push_out {low 0.025 high 0.05}

# search stages, in order
set sequential::stages {low high constraints}

# time steps per settling time
set sequential::steps {delay 200 input 200}

# leakage is averaged over the second half of a quiet time this long (s)
# after the state is clocked in, because the nodes between two off devices
# settle through leakage alone, in up to seconds at ss. The steps are those
# of the whole run and the points of the clock before the quiet time.
set sequential::quiet 1000
set sequential::leakage_steps 200

proc sequential::ramp {slew} {
    return [expr {$slew * 1e-9 / 0.6}]
}

# settling time of Q in s, by the slower edge. The grid's settle per fF is
# taken over 10 fF more than the load, because the clock inverters and
# latches ahead of Q delay it by about four times the time that an inverter
# takes to charge 1 fF.
proc sequential::settle {grid load} {
    set settle [dict get $grid settle]
    return [expr {max([dict get $settle rise], [dict get $settle fall]) * ($load + 10) * 1e-9}]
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

# extra points every until/count s up to until, on the lines between the
# points given. Each point of a PWL source is a breakpoint, so the edges that
# set a state are followed closely while the step of the quiet time after
# them grows freely.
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

# pass: Q past 50 % from the deadline to finish, ending within 10 % of the rail
proc sequential::capture {result node level deadline finish vdd} {
    set half [char::value [expr {0.5 * $vdd}]]
    set lines [list "if $deadline ge $finish" "echo Error: deadline of $result past the end of its run" "end"]
    if {$level} {
        lappend lines "meas tran ${result}_worst min v($node) from=\$&$deadline to=\$&$finish"
        lappend lines "meas tran ${result}_last find v($node) at=\$&$finish"
        lappend lines "let $result = (${result}_worst gt $half) and (${result}_last gt [char::value [expr {0.9 * $vdd}]])"
    } else {
        lappend lines "meas tran ${result}_worst max v($node) from=\$&$deadline to=\$&$finish"
        lappend lines "meas tran ${result}_last find v($node) at=\$&$finish"
        lappend lines "let $result = (${result}_worst lt $half) and (${result}_last lt [char::value [expr {0.1 * $vdd}]])"
    }
    return $lines
}

# bisection of a bracket
proc sequential::bisect {tag lower upper count trial} {
    set value value_$tag
    set lines [list "let $value = [char::value $upper]"]
    lappend lines {*}[{*}$trial $value] "let upper_$tag = pass"
    lappend lines "let $value = [char::value $lower]"
    lappend lines {*}[{*}$trial $value] "let lower_$tag = pass"
    lappend lines "let low_$tag = [char::value $lower]" "let high_$tag = [char::value $upper]"
    lappend lines "if upper_$tag and not lower_$tag" "repeat $count"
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
    return [lmap name {value upper lower low high settled} {string cat "let ${name}_$tag = 0"}]
}

# halvings to the resolution
proc sequential::halvings {span delay} {
    if {![string is double -strict $span] || ![string is double -strict $delay] || !($span > 0) || !($delay > 0)} {
        error "a search needs a span and a CLK to Q above zero, not $span s and $delay s"
    }
    set count 0
    while {$span / 2.0 ** $count >= $sequential::resolution * $delay} {
        incr count
    }
    return $count
}

# CLK to Q and slew at middle load
proc sequential::references {title values grid} {
    set slews [dict get $grid slews]
    set middle_load [lindex [char::middle $grid] 1]
    set references [dict create]
    foreach edge {rise fall} {
        foreach point $sequential::points {
            set delay [dict get $values delay_${edge}_${point}_$middle_load]
            set slew [dict get $values slew_${edge}_${point}_$middle_load]
            if {!($delay > 0) || !($slew > 0)} {
                error "$title: CLK to Q $edge at a clock slew of [lindex $slews $point] ns is $delay s with a slew of $slew s"
            }
            dict set references $edge $point [dict create delay $delay slew $slew]
        }
    }
    return $references
}

# clock width of an earlier stage, in s
proc sequential::width_of {widths column kind} {
    if {![dict exists $widths $column $kind]} {
        error "no $kind width at clock point $column for the searches that run in it"
    }
    return [dict get $widths $column $kind]
}

# searches of one stage. Constraint brackets span the slower CLK to Q, or the
# low width where that is longer, and the whole D ramp either side of the
# edge, because the master can be slower for D falling than Q is for its fall.
proc sequential::searches {grid references stage {widths {}}} {
    set slews [dict get $grid slews]
    set slowest [dict create]
    foreach clock $sequential::points {
        dict set slowest $clock [expr {max([dict get $references rise $clock delay], [dict get $references fall $clock delay])}]
    }
    set list {}
    switch -- $stage {
        low - high {
            foreach edge {rise fall} {
                foreach clock $sequential::points row [lsearch -all $sequential::points *] {
                    set reference [dict get $references $edge $clock]
                    set slew [lindex $slews $clock]
                    set low [expr {$stage eq "high" ? [sequential::width_of $widths $row low] : ""}]
                    set widest [expr {[sequential::ramp $slew] + 3 * [dict get $reference delay]}]
                    lappend list [sequential::search ${stage}_${edge}_$row $stage $edge $edge $slew $slew $clock $row 0 \
                        $reference [dict get $slowest $clock] 0.0 $widest $low ""]
                }
            }
        }
        constraints {
            foreach kind {setup hold} {
                foreach edge {rise fall} {
                    set output [expr {($kind eq "setup") == ($edge eq "rise") ? "rise" : "fall"}]
                    foreach data $sequential::points row [lsearch -all $sequential::points *] {
                        foreach clock $sequential::points column [lsearch -all $sequential::points *] {
                            set reference [dict get $references $output $clock]
                            set slower [dict get $slowest $clock]
                            set low [sequential::width_of $widths $column low]
                            set high [sequential::width_of $widths $column high]
                            set span [expr {max($slower, $low) + [sequential::ramp [lindex $slews $data]]}]
                            lappend list [sequential::search ${kind}_${edge}_${row}_$column $kind $edge $output \
                                [lindex $slews $data] [lindex $slews $clock] $clock $row $column $reference $slower \
                                [expr {-$span}] $span $low $high]
                        }
                    }
                }
            }
        }
        default {
            error "no search stage $stage"
        }
    }
    return $list
}

proc sequential::search {tag kind edge output data_slew clock_slew point row column reference slower lower upper low high} {
    set delay [dict get $reference delay]
    set count [sequential::halvings [expr {$upper - $lower}] $delay]
    set last [expr {($upper - $lower) / 2.0 ** $count}]
    return [dict create tag $tag kind $kind edge $edge output $output data_slew $data_slew clock_slew $clock_slew \
        point $point row $row column $column delay $delay slower $slower output_slew [dict get $reference slew] \
        lower $lower upper $upper low $low high $high halvings $count last $last step [expr {$last / $sequential::bracket_steps}]]
}

# widths in ns by kind and clock point, the wider of Q rising and falling
proc sequential::clock_widths {found} {
    set widths [dict create]
    foreach kind {low high} {
        if {[dict exists $found $kind]} {
            dict set widths $kind [lmap k [lsearch -all $sequential::points *] {
                sequential::widest [dict get $found $kind rise $k 0] [dict get $found $kind fall $k 0]
            }]
        }
    }
    return $widths
}

# the same in s by clock point, for the stages after
proc sequential::stage_widths {title search_jobs} {
    set widths [dict create]
    dict for {kind values} [sequential::clock_widths [sequential::found $title $search_jobs]] {
        foreach value $values k [lsearch -all $values *] {
            dict set widths $k $kind [expr {1e-9 * $value}]
        }
    }
    return $widths
}

# least passing values in ns by kind, edge, row and column
proc sequential::found {title search_jobs} {
    set found [dict create]
    foreach search_job $search_jobs {
        set search_deck [dict get $search_job deck]
        set values [char::measurements $search_job]
        foreach search [dict get $search_job searches] {
            dict set found [dict get $search kind] [dict get $search edge] [dict get $search row] [dict get $search column] \
                [sequential::bisection_value $title $values $search $search_deck]
        }
    }
    return $found
}

proc sequential::resolution_text {title searches} {
    set parts {}
    foreach kinds {{setup hold} {high low}} label {constraints pulses} {
        set chosen [lmap search $searches {expr {[dict get $search kind] in $kinds ? $search : [continue]}}]
        if {[llength $chosen] == 0} {
            continue
        }
        set counts [lmap search $chosen {dict get $search halvings}]
        set shares [lmap search $chosen {expr {100 * [dict get $search last] / [dict get $search delay]}}]
        set steps [lmap search $chosen {expr {[dict get $search step] * 1e9}}]
        lappend parts [format "%s halved %d to %d times, last bracket %.3g to %.3g %% of CLK to Q, time step %.4g to %.4g ns" \
            $label [tcl::mathfunc::min {*}$counts] [tcl::mathfunc::max {*}$counts] [tcl::mathfunc::min {*}$shares] \
            [tcl::mathfunc::max {*}$shares] [tcl::mathfunc::min {*}$steps] [tcl::mathfunc::max {*}$steps]]
    }
    return "$title: [join $parts {; }]"
}

# decks by kind and D edge
proc sequential::groups {searches} {
    set groups [dict create]
    foreach search $searches {
        set kind [dict get $search kind]
        dict lappend groups [expr {$kind in {setup hold} ? "${kind}_[dict get $search edge]" : $kind}] $search
    }
    return $groups
}

# leakage states, output last
proc sequential::states {pins} {
    return [cells::combinations [list [dict get $pins clock] [dict get $pins data] [dict get $pins output]]]
}

# D under each clock level, CLK under each stored level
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

# shared deck values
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

# deck of one flop
proc sequential::deck {name cell corner header netlist folder {parts {delay leakage input}}} {
    set context [sequential::context $name $cell $corner $netlist]
    dict with context {}

    set lines [char::head "$name at [dict get $corner name], written by char/sequential.tcl" $header $netlist $name $wiring]
    lappend lines "v$clock $clock 0 dc 0 pwl(0 0 1e-9 0)" "v$data $data 0 dc 0 pwl(0 0 1e-9 0)"
    lappend lines "cl $out 0 1e-15"
    lappend lines ".control"

    set names {}
    foreach part $parts {
        if {$part ni {delay leakage input}} {
            error "no part $part in a deck of a flop"
        }
        lassign [sequential::${part}_part $context] more found
        lappend lines {*}$more
        lappend names {*}$found
    }
    lappend lines ".endc" ".end"

    set path [file join $folder $name.spice]
    char::write $path $lines
    return [dict create deck $path names $names pins $pins parts $parts]
}

# the nodes between stacked devices keep the level of their last clock phase
# for milliseconds, and from the operating point alone CLK to Q came out up
# to 5 % short near the push-out. So each deck takes the flop once through a
# clocked context, and every trial starts with each node held at its context
# level by 1 mS, released before the first edge.
proc sequential::search_deck {name cell corner header netlist folder group searches} {
    set context [sequential::context $name $cell $corner $netlist]
    dict with context {}
    set inner [sequential::inner_nodes $netlist $name]

    set lines [char::head "$name at [dict get $corner name], $group searches written by char/sequential.tcl" \
        $header $netlist $name $wiring]
    lappend lines "v$clock $clock ${clock}_back dc 0 pwl(0 0 1 0)" "v${clock}_back ${clock}_back 0 dc 0 pwl(0 0 1 0)"
    lappend lines "v$data $data 0 dc 0 pwl(0 0 1 0)"
    lappend lines "cl $out 0 [char::value [expr {$load * 1e-15}]]"
    lappend lines "vpreset preset 0 dc 0" "vrelease release 0 dc 1 pwl(0 1 1 1)" "vtransplant transplant 0 dc 0 pwl(0 0 1 0)"
    lappend lines "bpreset $out 0 i = (v($out) - v(preset)) * v(release) * 1e-3"
    foreach node $inner {
        lappend lines "vhold_$node hold_$node 0 dc 0"
        lappend lines "bhold_$node xdut.$node 0 i = (v(xdut.$node) - v(hold_$node)) * v(transplant) * 1e-3"
    }
    lappend lines ".control" "let pass = 0"

    # context runs
    set contexts [dict create]
    foreach search $searches {
        dict set contexts [sequential::context_key $search] [sequential::context_of $search]
        if {[dict get $search kind] in {setup hold}} {
            dict set contexts [join [sequential::settled_of $search] ""] [sequential::settled_of $search]
        }
    }
    foreach key [dict keys $contexts] {
        lappend lines {*}[lmap node [concat $inner [list $out]] {string cat "let context_${key}_$node = 0"}]
    }
    foreach search $searches {
        lappend lines {*}[sequential::persistent [dict get $search tag]]
    }

    # a cycle at the minimum widths is slower after a longer high phase, so
    # trials start from one at least as long as any case of the minwidth bench
    set slower [tcl::mathfunc::max {*}[lmap search $searches {dict get $search slower}]]
    set ramp [tcl::mathfunc::max {*}[lmap search $searches {sequential::ramp [dict get $search data_slew]}]]
    set history [expr {3 * $slower + 2 * $ramp}]
    set step [tcl::mathfunc::min {*}[lmap search $searches {dict get $search step}]]
    dict for {key levels} $contexts {
        lappend lines {*}[sequential::context_run $context $levels $key $inner $slower $history $step]
    }

    # trials
    set names {}
    foreach search $searches {
        set tag [dict get $search tag]
        set start [expr {10 * [dict get $search step]}]
        set release "\[ 0 1 [char::value [expr {5 * [dict get $search step]}]] 0 1 0 \]"
        lappend lines "alter @vrelease\[pwl\] = $release" "alter @vtransplant\[pwl\] = $release"
        if {[dict get $search kind] in {setup hold}} {
            lappend lines {*}[sequential::transplant [join [sequential::settled_of $search] ""] $inner $out]
            lappend lines {*}[sequential::settled_trial $context $search $start]
            lappend names settled_$tag
        }
        lappend lines {*}[sequential::transplant [sequential::context_key $search] $inner $out]
        set trial [list sequential::[dict get {setup constraint hold constraint high pulse low pulse} [dict get $search kind]]_trial \
            $context $search $start]
        lappend lines {*}[sequential::bisect $tag [dict get $search lower] [dict get $search upper] \
            [dict get $search halvings] $trial]
        lappend names upper_$tag lower_$tag high_$tag
    }
    lappend lines ".endc" ".end"

    set path [file join $folder ${name}_$group.spice]
    char::write $path $lines
    return [dict create deck $path names $names searches $searches]
}

# levels of the context of a search: Q, D in the clock pulse, D after it,
# when D moves (none, after the pulse or while CLK is high) and CLK at the end
proc sequential::context_of {search} {
    set rise [expr {[dict get $search edge] eq "rise"}]
    switch [dict get $search kind] {
        setup {
            return [list [expr {!$rise}] [expr {!$rise}] [expr {!$rise}] none 1]
        }
        hold {
            return [list $rise $rise [expr {!$rise}] during 1]
        }
        high - low {
            return [list [expr {!$rise}] [expr {!$rise}] $rise during 1]
        }
    }
    error "no context for a search of kind [dict get $search kind]"
}

# context of the settled trial
proc sequential::settled_of {search} {
    set stored [expr {[dict get $search output] eq "rise"}]
    return [list [expr {!$stored}] [expr {!$stored}] $stored after 0]
}

proc sequential::context_key {search} {
    return [join [sequential::context_of $search] ""]
}

# context run into context_KEY_NODE vectors
proc sequential::context_run {context levels key inner slower history step} {
    dict with context {}
    lassign $levels stored first last moves high
    set top [char::value $vdd]
    set rising [expr {10 * $step + $fast / 2}]
    set falling [expr {$rising + ($high ? $history : 1.5 * $slower)}]
    set moved [dict get [dict create none 0 after [expr {$falling + 0.1 * $slower}] \
        during [expr {($rising + $falling) / 2}]] $moves]
    set snapshot [expr {$high ? $falling : $falling + 2.5 * $slower}]

    set lines [list "alter @vrelease\[pwl\] = \[ 0 1 [char::value [expr {5 * $step}]] 0 1 0 \]"]
    lappend lines "alter @vtransplant\[pwl\] = \[ 0 0 1 0 \]" "alter @vpreset\[dc\] = [sequential::level $vdd $stored]"
    set clock_points [list 0 0 [char::value [expr {$rising - $fast / 2}]] 0 [char::value [expr {$rising + $fast / 2}]] $top]
    if {!$high} {
        lappend clock_points [char::value [expr {$falling - $fast / 2}]] $top [char::value [expr {$falling + $fast / 2}]] 0
    }
    lappend clock_points 1 [expr {$high ? $top : 0}]
    lappend lines "alter @v$clock\[dc\] = 0" "alter @v$clock\[pwl\] = \[ $clock_points \]" "alter @v${clock}_back\[pwl\] = \[ 0 0 1 0 \]"
    set data_points [list 0 [sequential::level $vdd $first]]
    if {$moves ne "none"} {
        lappend data_points [char::value $moved] [sequential::level $vdd $first] \
            [char::value [expr {$moved + $fast}]] [sequential::level $vdd $last]
    }
    lappend data_points 1 [sequential::level $vdd $last]
    lappend lines "alter @v$data\[dc\] = [sequential::level $vdd $first]" "alter @v$data\[pwl\] = \[ $data_points \]"
    lappend lines "tran [char::value $step] [char::value [expr {$snapshot + 2 * $step}]] 0 [char::value $step]"
    foreach node [concat $inner [list $out]] {
        set probe [expr {$node eq $out ? "v($out)" : "v(xdut.$node)"}]
        lappend lines "meas tran snapshot find $probe at=[char::value $snapshot]" "let context_${key}_$node = snapshot"
    }
    lappend lines "destroy all"
    return $lines
}

# holds at a context's levels
proc sequential::transplant {key inner out} {
    set lines [lmap node $inner {string cat "alter @vhold_$node\[dc\] = \$&context_${key}_$node"}]
    lappend lines "alter @vpreset\[dc\] = \$&context_${key}_$out"
    return $lines
}

proc sequential::inner_nodes {path name} {
    set ports [string tolower [ngspice::subckt_ports $path $name]]
    set nodes {}
    foreach words [ngspice::subckt_body $path $name] {
        switch -- [string tolower [string index [lindex $words 0] 0]] {
            x {
                set plain [lsearch -all -inline -not [lrange $words 1 end] *=*]
                set found [lrange $plain 0 end-1]
            }
            b - c - d - i - l - r - v {
                set found [lrange $words 1 2]
            }
            e - g - m - t {
                set found [lrange $words 1 4]
            }
            default {
                error "$path: element [lindex $words 0] of $name is of a kind that is not read"
            }
        }
        foreach node $found {
            set node [string tolower $node]
            if {$node in $ports || $node eq "0"} {
                continue
            }
            if {![regexp {^[a-z_][a-z0-9_]*$} $node]} {
                error "$path: node $node of $name cannot be held"
            }
            lappend nodes $node
        }
    }
    return [lsort -unique $nodes]
}

# a fast clock pulse stores 0 while D rises, Q rises at the next edge, D
# falls, and Q falls at the one after. Only these two edges take the table's
# slew.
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
            }
            lappend lines "destroy all"
        }
    }
    return [list $lines $names]
}

# store Q, set D, stay quiet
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

# store Q, move D or CLK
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

# greater of two, in ngspice
proc sequential::larger {first second} {
    return "(($first) gt ($second)) * ($first) + (($first) le ($second)) * ($second)"
}

proc sequential::level {vdd high} {
    return [char::value [expr {$high ? $vdd : 0.0}]]
}

# D moves value before the edge (setup) or after it (hold), in one clock
# cycle at both widths
proc sequential::constraint_trial {context search start value} {
    dict with context {}
    set data_ramp [sequential::ramp [dict get $search data_slew]]
    set clock_ramp [sequential::ramp [dict get $search clock_slew]]
    set sign [expr {[dict get $search kind] eq "setup" ? -1 : 1}]
    set first [sequential::level $vdd [expr {[dict get $search edge] ne "rise"}]]
    set last [sequential::level $vdd [expr {[dict get $search edge] eq "rise"}]]
    set low [dict get $search low]
    set lines [list "let edge = [char::value $start] + [sequential::larger "[char::value [expr {$data_ramp / 2}]] - $sign * $value" \
        [char::value [expr {$low + $clock_ramp / 2}]]]"]
    lappend lines "let data_start = edge + $sign * $value - [char::value [expr {$data_ramp / 2}]]"
    lappend lines "let data_stop = data_start + [char::value $data_ramp]"
    lappend lines "alter @v$data\[dc\] = $first"
    lappend lines "alter @v$data\[pwl\] = \[ 0 $first \$&data_start $first \$&data_stop $last 1 $last \]"
    lappend lines {*}[sequential::clock_cycle $vdd $clock $clock_ramp $low [dict get $search high]]
    set wait [char::value [expr {(1 + $sequential::push_out - $sequential::history_share) * [dict get $search delay]}]]
    lappend lines "let deadline = edge + $wait"
    lappend lines "let finish = [sequential::larger "deadline + [char::value [expr {2 * [dict get $search output_slew]}]]" \
        "data_stop + $wait"]"
    return [concat $lines [sequential::trial_end $search $out $vdd [expr {[dict get $search output] eq "rise"}]]]
}

# CLK to Q, D settled
proc sequential::settled_trial {context search start} {
    dict with context {}
    set ramp [sequential::ramp [dict get $search clock_slew]]
    set stored [sequential::level $vdd [expr {[dict get $search output] eq "rise"}]]
    set lines [list "alter @v$data\[dc\] = $stored" "alter @v$data\[pwl\] = \[ 0 $stored 1 $stored \]"]
    lappend lines "let edge = [char::value [expr {$start + $ramp / 2}]]"
    lappend lines {*}[sequential::clock_edge $vdd $clock $ramp]
    set step [char::value [dict get $search step]]
    set end [expr {$start + $ramp + 2 * [dict get $search delay] + 2 * [dict get $search output_slew]}]
    lappend lines "tran $step [char::value $end] 0 $step"
    lappend lines "meas tran settled trig v($clock) val=$half rise=1 targ v($out) val=$half [dict get $search output]=1"
    lappend lines "let settled_[dict get $search tag] = settled" "print settled_[dict get $search tag]" "destroy all"
    return $lines
}

# rising clock edge at vector edge
proc sequential::clock_edge {vdd clock ramp} {
    set lines [list "let clock_start = edge - [char::value [expr {$ramp / 2}]]" "let clock_stop = clock_start + [char::value $ramp]"]
    lappend lines "alter @v$clock\[dc\] = 0"
    lappend lines "alter @v$clock\[pwl\] = \[ 0 0 \$&clock_start 0 \$&clock_stop [char::value $vdd] 1 [char::value $vdd] \]"
    lappend lines "alter @v${clock}_back\[pwl\] = \[ 0 0 1 0 \]"
    return $lines
}

# one cycle at both widths around vector edge, from a high clock
proc sequential::clock_cycle {vdd clock ramp low high} {
    set points [sequential::ramps 1 [list [list [expr {-$low}] $ramp 0] [list 0.0 $ramp 1] [list $high $ramp 0]]]
    set lines {}
    set pwl "0 [char::value $vdd]"
    set k 0
    foreach {time level} $points {
        lappend lines "let clock_$k = edge + [char::value $time]"
        append pwl " \$&clock_$k [char::value [expr {$level * $vdd}]]"
        incr k
    }
    append pwl " 1 0"
    lappend lines "alter @v$clock\[dc\] = [char::value $vdd]" "alter @v$clock\[pwl\] = \[ $pwl \]"
    lappend lines "alter @v${clock}_back\[pwl\] = \[ 0 0 1 0 \]"
    return $lines
}

# a sum of straight ramps {50 % time, ramp, next level} as time and level
# pairs, so that a pulse narrower than its ramp stops short of the rail
proc sequential::ramps {level edges} {
    set steps {}
    set times {}
    set previous $level
    foreach edge $edges {
        lassign $edge middle ramp next
        set begin [expr {$middle - $ramp / 2.0}]
        lappend steps [list $begin $ramp [expr {$next - $previous}]]
        lappend times $begin [expr {$begin + $ramp}]
        set previous $next
    }
    set points {}
    foreach time [lsort -real -unique $times] {
        set value $level
        foreach step $steps {
            lassign $step begin ramp change
            set value [expr {$value + $change * min(1.0, max(0.0, ($time - $begin) / $ramp))}]
        }
        lappend points $time $value
    }
    return $points
}

proc sequential::trial_end {search out vdd level} {
    set step [char::value [dict get $search step]]
    set lines [list "let stop = finish + $step" "tran $step \$&stop 0 $step"]
    lappend lines {*}[sequential::capture pass $out $level deadline finish $vdd]
    lappend lines "destroy all"
    return $lines
}

# a pulse of the tried width at 50 %, the sum of two ramps at the table's
# slew, so that one narrower than its ramp stops short of the rail. Both start
# from the high clock of their context, and a high pulse follows a low phase
# of the low width.
proc sequential::pulse_trial {context search start value} {
    dict with context {}
    set ramp [sequential::ramp [dict get $search clock_slew]]
    set new [sequential::level $vdd [expr {[dict get $search edge] eq "rise"}]]
    set top [char::value $vdd]
    set delay [dict get $search delay]
    set wait [char::value [expr {(1 + [dict get $sequential::width_push_out [dict get $search kind]]) * $delay}]]
    set tail [char::value [expr {2 * [dict get $search output_slew]}]]
    set first [expr {$start + $ramp / 2}]
    set lines [list "alter @v$data\[dc\] = $new" "alter @v$data\[pwl\] = \[ 0 $new 1 $new \]"]
    if {[dict get $search kind] eq "high"} {
        set edge [expr {$first + [dict get $search low]}]
        set points [list 0 $top]
        foreach {time level} [sequential::ramps 1 [list [list $first $ramp 0] [list $edge $ramp 1]]] {
            lappend points [char::value $time] [char::value [expr {$level * $vdd}]]
        }
        lappend lines "alter @v$clock\[dc\] = $top" "alter @v$clock\[pwl\] = \[ $points 1 $top \]"
        lappend lines "let back_start = [char::value [expr {$edge - $ramp / 2}]] + $value"
        lappend lines "let back_stop = back_start + [char::value $ramp]"
        lappend lines "alter @v${clock}_back\[pwl\] = \[ 0 0 \$&back_start 0 \$&back_stop -$top 1 -$top \]"
        lappend lines "let deadline = [char::value $edge] + $wait"
        lappend lines "let finish = [sequential::larger deadline "back_stop + [char::value $delay]"] + $tail"
    } else {
        lappend lines "let back_start = [char::value [expr {$first - $ramp / 2}]] + $value"
        lappend lines "let back_stop = back_start + [char::value $ramp]"
        lappend lines "alter @v$clock\[dc\] = $top" "alter @v$clock\[pwl\] = \[ 0 $top [char::value [expr {$first - $ramp / 2}]] $top\
            [char::value [expr {$first + $ramp / 2}]] 0 1 0 \]"
        lappend lines "alter @v${clock}_back\[pwl\] = \[ 0 0 \$&back_start 0 \$&back_stop $top 1 $top \]"
        lappend lines "let deadline = [char::value $first] + $value + $wait"
        lappend lines "let finish = deadline + $tail"
    }
    return [concat $lines [sequential::trial_end $search $out $vdd [expr {[dict get $search edge] eq "rise"}]]]
}

proc sequential::levels_text {pins levels} {
    return [join [lmap {pin level} [sequential::named $pins $levels] {string cat "$pin = $level"}] ", "]
}

# levels by pin
proc sequential::named {pins levels} {
    set named {}
    foreach key {clock data output} level $levels {
        lappend named [dict get $pins $key] $level
    }
    return $named
}

# leakage in pW by state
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

# least passing value in ns
proc sequential::bisection_value {title values search deck} {
    dict with search {}
    set text "$title: $kind of [expr {$kind in {setup hold} ? "D $edge" : "CLK for Q $edge"}],\
        data slew $data_slew ns and clock slew $clock_slew ns,"
    if {[dict get $values upper_$tag] != 1} {
        error "$text fails at [char::value [expr {$upper * 1e9}]] ns, the passing end of its bracket, in deck $deck"
    }
    if {[dict get $values lower_$tag] != 0} {
        error "$text passes at [char::value [expr {$lower * 1e9}]] ns, the failing end of its bracket, in deck $deck"
    }
    if {$kind in {setup hold} && abs([dict get $values settled_$tag] / $delay - 1) > $sequential::settled_error} {
        set settled [dict get $values settled_$tag]
        error "$text has CLK to Q [char::value [expr {$settled * 1e9}]] ns with D settled, against\
            [char::value [expr {$delay * 1e9}]] ns in its table, in deck $deck"
    }
    set high [dict get $values high_$tag]
    if {$high <= $lower || $high > $upper} {
        error "$text ends at [char::value [expr {$high * 1e9}]] ns, outside its bracket, in deck $deck"
    }
    return [expr {$high * 1e9}]
}

# liberty figures of a flop
proc sequential::figures {name cell corner job searches} {
    set grid [char::grid $corner]
    set vdd [dict get $corner vdd]
    set deck [dict get $job deck]
    set values [char::measurements $job]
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

    # CLK to Q, its energy less the leakage after the edge and the CV2 of a rising Q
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

    # input energy and capacitance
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
    set found [sequential::found $title $searches]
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
    dict set inputs [dict get $pins clock] widths [dict merge [dict create index $index] [sequential::clock_widths $found]]

    return [dict create leakage $states inputs $inputs outputs [dict get $cell outputs] timing [list $arc] \
        ff [dict get $cell ff]]
}

proc sequential::widest {rise fall} {
    return [expr {max($rise, $fall)}]
}
