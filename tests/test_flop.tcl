source [file join $root benches bench.tcl]

set cases [file join $root tests cases]
set scratch [file join $root build test_flop]
file delete -force $scratch
file mkdir $scratch
set bench [file join $root benches flop.tcl]

proc waves {name vectors} {
    return [bench::read_waves [file join $::cases $name] $vectors]
}

# edges at 80 %: D rises fast and falls slowly, X falls slowly and rises fast,
# so that a swapped edge or level gives another time
set edges [waves flop_edges.dat {v(d) v(xdut.x)}]
near "D rising at 80 %" {bench::edge $edges v(d) 0.4 rise 0 9} 1.8 1e-9
near "X falling at 80 %" {bench::edge $edges v(xdut.x) 0.1 fall 1.8 9} 5.2 1e-9
near "D falling at 80 %" {bench::edge $edges v(d) 0.1 fall 9 20} 13.2 1e-9
near "X rising at 80 %" {bench::edge $edges v(xdut.x) 0.4 rise 13.2 20} 14.8 1e-9
near "delay, D rising" {
    expr {[bench::edge $edges v(xdut.x) 0.1 fall 1.8 9] - [bench::edge $edges v(d) 0.4 rise 0 9]}
} 3.4 1e-9
near "delay, D falling" {
    expr {[bench::edge $edges v(xdut.x) 0.4 rise 13.2 20] - [bench::edge $edges v(d) 0.1 fall 9 20]}
} 1.6 1e-9
fails "falling edge asked as a rise" {bench::edge $edges v(xdut.x) 0.1 rise 1.8 9} "fall of v(xdut.x) through 0.1 V*a rise expected"
fails "rising edge asked as a fall" {bench::edge $edges v(d) 0.4 fall 0 9} "rise of v(d) through 0.4 V*a fall expected"
fails "edge before the window" {bench::edge $edges v(d) 0.4 rise 2 9} "no rise of v(d)*"
fails "edge after the window" {bench::edge $edges v(xdut.x) 0.1 fall 1.8 5} "no fall of v(xdut.x)*"
fails "both edges in the window" {bench::edge $edges v(xdut.x) 0.25 fall 0 20} "*2 times*"
fails "unknown edge" {bench::edge $edges v(d) 0.4 up 0 9} "edge is rise or fall*"
fails "unknown vector" {bench::edge $edges v(q) 0.4 rise 0 9} "no vector v(q)*"

# levels just short of and just past 80 %
set levels [waves flop_levels.dat {v(short) v(past) v(flat) v(glitch) v(touch) v(graze)}]
fails "edge 1 mV short of 80 %" {bench::edge $levels v(short) 0.4 rise 0 5} "no rise of v(short)*"
near "edge 1 mV past 80 %" {bench::edge $levels v(past) 0.4 rise 0 5} [expr {1 + 0.4 / 0.401}] 1e-9
fails "missing edge" {bench::edge $levels v(flat) 0.4 rise 0 5} "no rise of v(flat)*"
fails "glitch through the level" {bench::edge $levels v(glitch) 0.4 rise 0 5} "*3 times*"
near "run of points on the level" {bench::edge $levels v(touch) 0.4 rise 0 5} 1.5 1e-9
fails "touch of the level and back" {bench::edge $levels v(graze) 0.4 rise 0 5} "no rise of v(graze)*"

# values and settling
near "value between points" {bench::value_at $edges v(xdut.x) 4} 0.25 1e-9
near "value on a point" {bench::value_at $edges v(d) 14} 0.0 1e-9
fails "value after the run" {bench::value_at $edges v(d) 21} "v(d) is not simulated*"
set settle [waves flop_settle.dat {i(under) i(over)}]
near "settled within 0.99 %" {bench::settled $settle i(under) 2 1 0.01} -2e-12 1e-9
fails "moving by 1.01 %" {bench::settled $settle i(over) 2 1 0.01} "i(over) moves from -2.0202e-12 to -2e-12*more than 1 %"

# garbled data
fails "no file" {waves flop_none.dat {v(d) v(xdut.x)}} "no data file*"
fails "empty file" {waves flop_empty.dat {v(d) v(xdut.x)}} "*names {}*"
fails "names only" {waves flop_header_only.dat {v(d) v(xdut.x)}} "*holds 0 points*"
fails "other names" {waves flop_other_names.dat {v(d) v(xdut.x)}} "*names {time v(d) v(q)}*"
fails "names asked in another order" {waves flop_edges.dat {v(xdut.x) v(d)}} "*names {time v(d) v(xdut.x)}*"
fails "garbled number" {waves flop_garbled.dat {v(d) v(xdut.x)}} "*flop_garbled.dat:3: not a number: 0.0000000x0e+00"
fails "nan" {waves flop_nan.dat {v(d) v(xdut.x)}} "*flop_nan.dat:2: not a number: nan"
fails "short row" {waves flop_short_row.dat {v(d) v(xdut.x)}} "*flop_short_row.dat:3: 2 values, 3 expected"
fails "time runs back" {waves flop_backwards.dat {v(d) v(xdut.x)}} "*flop_backwards.dat:4: time runs back*"

# the bench on stand-ins; names in unset are left out of the environment
set channel [open [file join $scratch header.spice] w]
puts $channel "* behavioural stand-ins need no models"
puts $channel ".option gmin=1e-18"
puts $channel ".param vdd=0.5"
close $channel

proc flop_run {arguments {unset {}}} {
    global bench scratch root
    set run [file join $scratch run]
    file delete -force $run
    file mkdir $run
    set variables [dict create SIGNOFF_HEADER [file join $scratch header.spice] \
        SIGNOFF_NETLIST [file join $root tests cases flop_standin.spice] SIGNOFF_DIR $run SIGNOFF_VDD 0.5]
    return [bench_child [dict remove $variables {*}$unset] tclsh $bench {*}$arguments]
}

# Each output is a first-order lag with its own time constant for each edge,
# reached at 80 % after ln 5 of them. The drivers add 5 ns of RC, whose 80 %
# point lies 5 ns times ln 2.5 after the flop sees vdd/2.
set result [flop_run {standin_flop standin_inv}]
set lag [expr {log(5)}]
set driver [expr {5 * log(2.5)}]
foreach {name tau} {tsu_rise 10 tsu_fall 30 tco_rise 50 tco_fall 20} {
    near "stand-in $name" {bench_figure $result ${name}_ns} [expr {$tau * $lag - $driver}] 0.015
}
foreach {name power} {dl_cl 0.5 dl_ch 0.75 dh_cl 2.5 dh_ch 2.75} {
    near "stand-in static $name" {bench_figure $result static_${name}_pw} $power 1e-4
}
check "probe and measurement decks" {
    lmap deck {probe/probe.spice measure/flop.spice} {file isfile [file join $scratch run $deck]}
} {1 1}
check "one thread in the probe folder" {
    string trim [read [set channel [open [file join $scratch run probe .spiceinit]]]][close $channel]
} "set num_threads=1"

# failures, none of which may print a figure
set result [flop_run {standin_stuck standin_inv}]
check "Q never moves" {lindex $result 0} 1
check "Q never moves, no figure" {regexp {_ns =|_pw =} [lindex $result 1]} 0
check "Q never moves, every try named" {regexp -all {slot 1e-0?\d s: no rise of v\(q\)} [lindex $result 1]} 6
set result [flop_run {standin_drift standin_inv}]
check "supply still moving" {lindex $result 0} 1
check "supply still moving, named" {regexp {^flop: i\(vfgnd\) moves .* more than 1 %$} [lindex $result 1]} 1
set result [flop_run {standin_leaky standin_inv}]
check "Q lost in a static state" {lindex $result 0} 1
check "Q lost in a static state, named" {regexp {^flop: v\(q\) is 0\.0\d+ V in state dh_cl, 0.5 V expected$} [lindex $result 1]} 1
check "no master net" {flop_run {standin_no_x standin_inv}} {1 {flop: standin_no_x has no inner net x}}
check "port the bench does not drive" {flop_run {standin_reset standin_inv}} {1 {flop: standin_reset has port RESET, which the bench does not drive}}
check "no inverter" {lindex [flop_run {standin_flop no_such_inv}] 0} 1
check "no cell" {lindex [flop_run {no_such_flop standin_inv}] 0} 1
check "one argument" {flop_run {standin_flop}} {1 {flop: usage: tclsh benches/flop.tcl CELL INVERTER}}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    check "no $name" {flop_run {standin_flop standin_inv} [list $name]} [list 1 "flop: $name is not set; run the bench from signoff"]
}

# the bench's own procedures on written runs
source [file join $root benches flop.tcl]

# delay sequence on slots of 1 s; Q of the first rise reaches 80 % exactly
# half a slot after its source edge, and 10 ms later in the late run
set vectors {v(d) v(clk) v(xdut.x) v(q)}
set sequence [flop::measure [waves flop_sequence.dat $vectors] 1.0 0.5]
foreach {name delay latency} {tsu_rise 0.2 0.3 tco_rise 0.4 0.5 tsu_fall 0.35 0.45 tco_fall 0.3 0.4} {
    near "sequence $name" {dict get $sequence $name delay} $delay 1e-9
    near "sequence $name latency" {dict get $sequence $name latency} $latency 1e-9
}
fails "output 10 ms past half a slot" {flop::measure [waves flop_sequence_late.dat $vectors] 1.0 0.5} \
    "v(q) reaches 80 % 0.51 s after its source edge, more than half the slot of 1 s"
fails "sequence read on a longer slot" {flop::measure [waves flop_sequence.dat $vectors] 1.1 0.5} "no rise of v(d) through 0.4 V between 3.3 and 4.4 s"
check "sequence edges" {flop::sequence 1} {clk {1 1 2 0 4 1 5 0 7 1} d {3 1 6 0} end 8}

# static states on slots of 1 s and holds of 10 s
set plan [flop::static_plan 1.0 10.0]
check "static samples" {dict get $plan states} {{dl_ch 10.8 0 1} {dl_cl 20.8 0 0} {dh_ch 31.8 1 1} {dh_cl 41.8 1 0}}
set static [flop::static_power [waves flop_static.dat [concat $vectors i(vfgnd)]] $plan 10.0 0.5]
foreach {state power} {dl_ch 0.5 dl_cl 1.0 dh_ch 1.5 dh_cl 2.0} {
    near "static $state" {dict get $static $state} $power 1e-9
}
fails "Q 1 mV past 10 % of vdd off its rail" {
    flop::static_power [waves flop_static_q_low.dat [concat $vectors i(vfgnd)]] $plan 10.0 0.5
} "v(q) is 0.449 V in state dh_cl, 0.5 V expected"
fails "supply current moving past 1 %" {
    flop::static_power [waves flop_static_moving.dat [concat $vectors i(vfgnd)]] $plan 10.0 0.5
} "i(vfgnd) moves from 4e-12 to 4.0406e-12 in the last 5 s before 41.8 s, more than 1 %"
