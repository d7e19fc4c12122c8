set here [file dirname [file normalize [info script]]]
source [file join $here toml.tcl]
source [file join $here ngspice.tcl]
source [file join $here cells.tcl]
source [file join $here liberty.tcl]
source [file join $here sequential.tcl]

namespace eval char {}

set char::row_height 2.38

# slews in ns (20 to 80 %) and loads in fF. settle is the time in ns per fF
# of load in which an output edge must reach its rail, and pull the ohms that
# draw a disabled output to the other rail.
set char::grids {
    tt_027C_0v50 {
        slews {2 6 18 55 160 500 1500}
        loads {0.5 1 2 4 8 16 32}
        settle {rise 250 fall 30}
        pull 1e9
    }
    ss_n40C_0v50 {
        slews {100 300 1000 3500 12000 45000 150000}
        loads {0.5 1 2 4 8 16 32}
        settle {rise 25000 fall 1000}
        pull 1e11
    }
}

# time steps per window
set char::steps 2000

# open switch or idle pull
set char::open 1e20

proc char::usage {} {
    error "usage: tclsh char/char.tcl --netlists DIR|PATTERN --config TOML --limits TOML\
        \[--jobs N\] \[--out DIR\] \[--work DIR\] \[--lef DIR\] \[--corner NAME\]... \[--width CELL=UM\]... CELL..."
}

proc char::grid {corner} {
    set name [dict get $corner name]
    if {![dict exists $char::grids $name]} {
        error "no index grid for corner $name"
    }
    return [dict get $char::grids $name]
}

proc char::value {value} {
    return [format %.6g $value]
}

# E[0] as e_0
proc char::node {port} {
    return [string trim [regsub -all {[^a-z0-9_]+} [string tolower $port] _] _]
}

proc char::middle {grid} {
    return [list [expr {[llength [dict get $grid slews]] / 2}] [expr {[llength [dict get $grid loads]] / 2}]]
}

# transient runs of a cell
proc char::plan {name cell corner} {
    set grid [char::grid $corner]
    set inputs [dict get $cell inputs]
    set outputs [dict keys [dict get $cell outputs]]
    if {[llength $outputs] != 1} {
        error "$name: only cells of one output are characterised so far"
    }
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set middle [char::middle $grid]
    set settle [dict get $grid settle]
    set longest [expr {max([dict get $settle rise], [dict get $settle fall]) * 1e-9}]

    # table points
    set runs {}
    set moved {}
    foreach arc [dict get $cell arcs] k [lsearch -all [dict get $cell arcs] *] {
        set type [cells::arc_type $arc]
        lappend moved [dict get $arc from]
        set side [cells::states $name $cell $arc]
        foreach state $side s [lsearch -all $side *] {
            dict for {edge levels} [dict get $state moves] {
                lassign $levels before after
                foreach slew $slews i [lsearch -all $slews *] {
                    foreach load $loads j [lsearch -all $loads *] {
                        set ramp [expr {$slew / 0.6 * 1e-9}]
                        if {$type eq "three_state_disable"} {
                            set window [expr {2 * $ramp + ($longest + 0.3 * [dict get $grid pull] * 1e-15) * ($load + 2)}]
                        } else {
                            set window [expr {2 * $ramp + [dict get $settle $edge] * ($load + 2) * 1e-9}]
                        }
                        lappend runs [dict create tag a${k}s${s}_${edge}_${i}_$j kind $type arc $k state $s \
                            edge $edge point ${i}_$j middle [expr {[list $i $j] eq $middle}] slew $slew load $load \
                            window $window pin [dict get $arc from] before $before after $after \
                            levels [dict get $state levels]]
                    }
                }
            }
        }
    }

    # capacitance of unmoved pins
    set slew [lindex $slews [lindex $middle 0]]
    set load [lindex $loads [lindex $middle 1]]
    set ramp [expr {$slew / 0.6 * 1e-9}]
    foreach pin $inputs n [lsearch -all $inputs *] {
        if {$pin in $moved} {
            continue
        }
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set sides [lsort -unique [list [lmap other $others {list $other 0}] [lmap other $others {list $other 1}]]]
        foreach side $sides s [lsearch -all $sides *] {
            foreach edge {rise fall} {
                lassign [expr {$edge eq "rise" ? {0 1} : {1 0}}] before after
                lappend runs [dict create tag c${n}s${s}_$edge kind input edge $edge middle 1 slew $slew \
                    load $load window [expr {2 * $ramp + $longest * ($load + 2)}] pin $pin \
                    before $before after $after levels [concat {*}$side]]
            }
        }
    }

    # three-state output switched off
    set output [lindex $outputs 0]
    if {[dict exists $cell outputs $output three_state]} {
        set floating {}
        foreach levels [cells::combinations $inputs] {
            if {[cells::evaluate [dict get $cell outputs $output three_state] $levels]} {
                lappend floating $levels
            }
        }
        if {[llength $floating] == 0} {
            error "$name: the three_state of $output never holds"
        }
        foreach levels $floating s [lsearch -all $floating *] {
            foreach edge {rise fall} {
                lappend runs [dict create tag o${s}_$edge kind off edge $edge middle 1 slew $slew load 0 \
                    window [expr {3 * $ramp}] pin {} levels $levels]
            }
        }
    }

    # measurement names
    set names {}
    foreach run $runs {
        set tag [dict get $run tag]
        switch [dict get $run kind] {
            combinational {
                lappend names delay_$tag slew_$tag charge_$tag final_$tag
            }
            three_state_enable {
                lappend names delay_$tag slew_$tag final_$tag
            }
            three_state_disable {
                lappend names delay_$tag
            }
            off {
                lappend names off_$tag
            }
        }
        if {[dict get $run kind] ne "off" && [dict get $run middle]} {
            lappend names input_$tag
        }
    }
    set leakage [cells::combinations $inputs]
    foreach levels $leakage n [lsearch -all $leakage *] {
        lappend names leakage_$n
    }
    return [dict create output $output runs $runs names $names leakage $leakage]
}

# a source per supply port
proc char::supply_sources {name cell netlist vdd} {
    set nodes {}
    set sources {}
    set powered {}
    set returned {}
    foreach port [string toupper [ngspice::subckt_ports $netlist $name]] {
        if {$port ni [dict get $cell ports]} {
            error "$netlist: port $port of $name is not in its cell description"
        }
        set node [char::node $port]
        lappend nodes $node
        if {[dict exists $cells::supplies $port]} {
            set high [expr {[dict get $cells::supplies $port level] eq "vdd"}]
            lappend sources "v$node $node 0 [expr {$high ? $vdd : 0}]"
            lappend [expr {$high ? "powered" : "returned"}] "i(v$node)"
        }
    }
    if {[llength $returned] == 0} {
        error "$netlist: $name has no supply port at 0 V"
    }
    if {[llength $nodes] != [llength [dict get $cell ports]]} {
        error "$netlist: $name has ports [ngspice::subckt_ports $netlist $name], expected [dict get $cell ports]"
    }
    return [dict create nodes $nodes sources $sources powered $powered returned $returned]
}

proc char::head {title header netlist name wiring} {
    return [list $title [string trimright $header] ".include [file normalize $netlist]" \
        {*}[dict get $wiring sources] "xdut [dict get $wiring nodes] $name"]
}

proc char::write {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc char::measurements {job} {
    return [ngspice::measurements [file rootname [dict get $job deck]].log [dict get $job names]]
}

# deck of a cell
proc char::deck {name cell corner header netlist folder} {
    set grid [char::grid $corner]
    set vdd [dict get $corner vdd]
    set plan [char::plan $name $cell $corner]
    set inputs [dict get $cell inputs]
    set output [dict get $plan output]
    set out [char::node $output]
    set three_state [dict exists $cell outputs $output three_state]

    set wiring [char::supply_sources $name $cell $netlist $vdd]
    dict with wiring {}
    set supply_current [join $powered " + "]

    set lines [char::head "$name at [dict get $corner name], written by char/char.tcl" $header $netlist $name $wiring]
    foreach pin $inputs {
        lappend lines "v[char::node $pin] [char::node $pin] 0 dc 0 pwl(0 0 1e-9 0)"
    }
    lappend lines "cl $out 0 1e-15"

    # a three-state output is held through a switch for enable and off runs,
    # and pulled through a resistor for disable runs. Both stay in the deck,
    # open, for the other runs.
    if {$three_state} {
        lappend lines "vpre pre 0 dc 0 pwl(0 0 1e-9 0)"
        lappend lines "vhold hold 0 dc 0 pwl(0 0 1e-9 0)"
        lappend lines "shold $out pre hold 0 hold"
        lappend lines ".model hold sw vt=0.5 vh=0 ron=1000 roff=$char::open"
        lappend lines "rpull $out rail $char::open"
        lappend lines "vrail rail 0 dc 0"
    }
    lappend lines ".control"

    # transient runs
    set half [expr {0.5 * $vdd}]
    foreach run [dict get $plan runs] {
        dict with run {}
        set ramp [expr {$slew / 0.6 * 1e-9}]
        set step [expr {$window / $char::steps}]
        set end [char::value $window]
        lappend lines "alter cl [char::value [expr {$load * 1e-15}]]"
        foreach input $inputs {
            set node [char::node $input]
            if {$input eq $pin} {
                set from [expr {$before * $vdd}]
                set to [expr {$after * $vdd}]
                lappend lines "alter @v$node\[dc\] = $from"
                lappend lines "alter @v$node\[pwl\] = \[ 0 $from [char::value $ramp] $from\
                    [char::value [expr {2 * $ramp}]] $to $end $to \]"
            } else {
                set level [expr {[dict get $levels $input] * $vdd}]
                lappend lines "alter @v$node\[dc\] = $level"
                lappend lines "alter @v$node\[pwl\] = \[ 0 $level $end $level \]"
            }
        }
        if {$three_state} {
            set pre "0 0 $end 0"
            set hold "0 0 $end 0"
            set pull $char::open
            set rail 0
            set other [expr {$edge eq "rise" ? 0 : $vdd}]
            switch $kind {
                three_state_enable {
                    # held at the other rail, let go before the enable edge
                    set pre "0 $other $end $other"
                    set hold "0 1 [char::value [expr {0.2 * $ramp}]] 1 [char::value [expr {0.45 * $ramp}]] 0 $end 0"
                }
                three_state_disable {
                    set pull [dict get $grid pull]
                    set rail [expr {$vdd - $other}]
                }
                off {
                    set pre "0 $other [char::value $ramp] $other [char::value [expr {2 * $ramp}]] [expr {$vdd - $other}] $end [expr {$vdd - $other}]"
                    set hold "0 1 $end 1"
                }
            }
            lappend lines "alter @vpre\[dc\] = [lindex $pre 1]" "alter @vpre\[pwl\] = \[ $pre \]"
            lappend lines "alter @vhold\[dc\] = [lindex $hold 1]" "alter @vhold\[pwl\] = \[ $hold \]"
            lappend lines "alter rpull = $pull" "alter @vrail\[dc\] = $rail"
        }
        lappend lines "tran [char::value $step] $end 0 [char::value $step]"

        # measurements
        if {$kind ne "off"} {
            set in [char::node $pin]
            set inedge [expr {$after ? "rise" : "fall"}]
        }
        set start [expr {($edge eq "rise" ? 0.2 : 0.8) * $vdd}]
        set stop [expr {($edge eq "rise" ? 0.8 : 0.2) * $vdd}]
        switch $kind {
            combinational - three_state_enable {
                lappend lines "meas tran delay_$tag trig v($in) val=$half $inedge=1 targ v($out) val=$half $edge=1"
                lappend lines "meas tran slew_$tag trig v($out) val=$start $edge=1 targ v($out) val=$stop $edge=1"
                lappend lines "meas tran final_$tag find v($out) at=[char::value [expr {$window - $step}]]"
                if {$kind eq "combinational"} {
                    lappend lines "let supply_current = $supply_current"
                    lappend lines "meas tran charge_$tag integ supply_current from=0 to=$end"
                }
            }
            three_state_disable {
                # disable delay ends 10 % of vdd off the rail that the output leaves
                set away [expr {($edge eq "rise" ? 0.1 : 0.9) * $vdd}]
                lappend lines "meas tran delay_$tag trig v($in) val=$half $inedge=1 targ v($out) val=$away $edge=1"
            }
            off {
                lappend lines "meas tran off_$tag integ i(vpre) from=0 to=$end"
            }
        }
        if {$kind ne "off" && $middle} {
            lappend lines "meas tran input_$tag integ i(v$in) from=0 to=$end"
        }
    }

    # leakage is the power of every source, the inputs' gate leakage included,
    # written by KCL in the currents of the sources at 0 V. The sources at VDD
    # feed the wells through the models' 50 ohm body resistors and read about
    # 2^-55 A of solver rounding, more than the devices draw at ss.
    if {$three_state} {
        lappend lines "alter @vhold\[dc\] = 0" "alter @vpre\[dc\] = 0" "alter rpull = $char::open" "alter @vrail\[dc\] = 0"
    }
    foreach levels [dict get $plan leakage] n [lsearch -all [dict get $plan leakage] *] {
        set terms {}
        dict for {input level} $levels {
            set node [char::node $input]
            set level [expr {$level * $vdd}]
            lappend lines "alter @v$node\[dc\] = $level"
            lappend terms "i(v$node) * ([expr {$level - $vdd}])"
        }
        if {$three_state} {
            lappend terms "i(vpre) * (-$vdd)" "i(vrail) * (-$vdd)"
        }
        lappend lines "op"
        lappend lines "let leakage_$n = -([join $returned { + }]) * $vdd + [join $terms { + }]"
        lappend lines "print leakage_$n"
    }
    lappend lines ".endc" ".end"

    set path [file join $folder $name.spice]
    char::write $path $lines
    return [dict merge $plan [dict create deck $path]]
}

# the side state slowest at the middle point must be slowest at every point,
# because its table stands for the arc without a when
proc char::slowest {title edge middle candidates} {
    lassign $middle i j
    set slowest [lindex $candidates 0]
    foreach {label rows} $candidates {
        if {[lindex $rows $i $j] > [lindex [dict get $candidates $slowest] $i $j]} {
            set slowest $label
        }
    }
    set bound [dict get $candidates $slowest]
    foreach {label rows} $candidates {
        if {$label eq $slowest} {
            continue
        }
        foreach row $rows limits $bound i [lsearch -all $rows *] {
            foreach value $row limit $limits j [lsearch -all $row *] {
                if {$value >= $limit} {
                    error "$title: cell_$edge with $label is [char::value $value] ns at point ${i}_$j,\
                        not faster than [char::value $limit] ns with $slowest, the slowest state at the middle point"
                }
            }
        }
    }
    return $slowest
}

# liberty figures of a cell
proc char::figures {name cell corner job} {
    set vdd [dict get $corner vdd]
    set deck [dict get $job deck]
    set values [char::measurements $job]
    set inputs [dict get $cell inputs]
    set output [dict get $job output]
    set title "$name at [dict get $corner name]"

    # leakage by state
    set leakage [dict create]
    set states {}
    foreach levels [dict get $job leakage] n [lsearch -all [dict get $job leakage] *] {
        set power [expr {-[dict get $values leakage_$n] * 1e12}]
        if {$power <= 0} {
            set text [join [lmap {pin level} $levels {string cat "$pin = $level"}] ", "]
            error "leakage of $name with $text is $power pW in deck $deck"
        }
        dict set leakage [dict values $levels] $power
        lappend states [cells::when $levels] $power
    }

    # figures of every run
    set rise_capacitance [dict create]
    set fall_capacitance [dict create]
    set off {rise {} fall {}}
    set found [dict create]
    foreach run [dict get $job runs] {
        dict with run {}
        if {$kind ne "off" && $middle} {
            set charge [dict get $values input_$tag]
            if {$after} {
                dict lappend rise_capacitance $pin [expr {-$charge / $vdd * 1e15}]
            } else {
                dict lappend fall_capacitance $pin [expr {$charge / $vdd * 1e15}]
            }
        }
        if {$kind eq "off"} {
            set charge [dict get $values off_$tag]
            dict lappend off $edge [expr {($edge eq "rise" ? -$charge : $charge) / $vdd * 1e15}]
        }
        if {$kind ni {combinational three_state_enable three_state_disable}} {
            continue
        }
        set key [list $arc $state $edge]
        dict set found $key delay $point [expr {[dict get $values delay_$tag] * 1e9}]
        if {$kind eq "three_state_disable"} {
            continue
        }
        set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
        set final [dict get $values final_$tag]
        if {abs($final - $rail) > 0.02 * $vdd} {
            error "$name: output $edge not settled at the end of its window ($final V) at point $point of run $tag in deck $deck"
        }
        dict set found $key slew $point [expr {[dict get $values slew_$tag] * 1e9}]
        if {$kind eq "combinational"} {
            set after_levels [lmap input $inputs {expr {$input eq $pin ? $after : [dict get $levels $input]}}]
            set energy [expr {-[dict get $values charge_$tag] * $vdd - [dict get $leakage $after_levels] * 1e-12 * $window}]
            if {$edge eq "rise"} {
                set energy [expr {$energy - $load * 1e-15 * $vdd * $vdd}]
            }
            dict set found $key energy $point [expr {$energy * 1e15}]
        }
    }

    # tables
    set grid [char::grid $corner]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set tables [dict create]
    dict for {key quantities} $found {
        dict for {quantity points} $quantities {
            set rows {}
            foreach i [lsearch -all $slews *] {
                lappend rows [lmap j [lsearch -all $loads *] {dict get $points ${i}_$j}]
            }
            dict set tables $key $quantity $rows
        }
    }

    # timing arcs
    set arcs {}
    foreach arc [dict get $cell arcs] k [lsearch -all [dict get $cell arcs] *] {
        set type [cells::arc_type $arc]
        set side [cells::states $name $cell $arc]
        set base [dict create from [dict get $arc from] to [dict get $arc to] sense [dict get $arc sense] type $type]
        set whens [expr {$type eq "combinational" && [llength $side] > 1}]
        set default $base
        foreach edge {rise fall} {
            set candidates {}
            foreach state $side s [lsearch -all $side *] {
                if {[dict exists $tables [list $k $s $edge]]} {
                    lappend candidates [cells::when [dict get $state levels]] [dict get $tables [list $k $s $edge] delay]
                }
            }
            set label [char::slowest "$title, [dict get $arc from] to [dict get $arc to] ($type)" \
                $edge [char::middle $grid] $candidates]
            set s [lsearch -exact [lmap state $side {cells::when [dict get $state levels]}] $label]
            dict for {quantity rows} [dict get $tables [list $k $s $edge]] {
                if {$quantity ne "energy" || !$whens} {
                    dict set default [char::table_name $quantity $edge] $rows
                }
            }
        }
        lappend arcs $default
        if {$whens} {
            foreach state $side s [lsearch -all $side *] {
                set conditional [dict merge $base [dict create when [cells::when [dict get $state levels]]]]
                foreach edge {rise fall} {
                    dict for {quantity rows} [dict get $tables [list $k $s $edge]] {
                        dict set conditional [char::table_name $quantity $edge] $rows
                    }
                }
                lappend arcs $conditional
            }
        }
    }

    # pin capacitance
    set pins {}
    foreach pin $inputs {
        if {![dict exists $rise_capacitance $pin] || ![dict exists $fall_capacitance $pin]} {
            error "$name: no capacitance of input $pin is measured"
        }
        lappend pins $pin [dict create rise_capacitance [tcl::mathfunc::max {*}[dict get $rise_capacitance $pin]] \
            fall_capacitance [tcl::mathfunc::max {*}[dict get $fall_capacitance $pin]]]
    }
    set outputs [dict get $cell outputs]
    if {[dict exists $outputs $output three_state]} {
        foreach edge {rise fall} {
            dict set outputs $output ${edge}_capacitance [tcl::mathfunc::max {*}[dict get $off $edge]]
        }
    }
    return [dict create leakage $states inputs $pins outputs $outputs timing $arcs]
}

proc char::table_name {quantity edge} {
    return [format [dict get {delay cell_%s slew %s_transition energy %s_power} $quantity] $edge]
}

# folder or {cell} pattern
proc char::netlist {where name} {
    if {[string first "{cell}" $where] >= 0} {
        return [string map [list "{cell}" $name] $where]
    }
    return [file join $where $name.spice]
}

proc char::area {name lef widths} {
    set path [file join $lef $name.lef]
    if {[file exists $path]} {
        lassign [cells::lef_size $path] width height
        if {abs($height - $char::row_height) > 1e-6} {
            error "$path: height $height, the row is $char::row_height"
        }
    } elseif {[dict exists $widths $name]} {
        set width [dict get $widths $name]
    } else {
        error "no $path and no --width for $name"
    }
    return [expr {$width * $char::row_height}]
}

proc char::main {arguments} {
    set options [dict create --jobs 2 --out build/lib --work build/char --lef build/lef]
    set widths [dict create]
    set chosen {}
    set names {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {![string match --* $word]} {
            lappend names $word
            continue
        }
        if {[llength $arguments] == 0} {
            char::usage
        }
        set arguments [lassign $arguments value]
        switch -- $word {
            --width {
                if {![regexp {^([^=]+)=([0-9.]+)$} $value -> cell width]} {
                    char::usage
                }
                dict set widths $cell $width
            }
            --corner {
                lappend chosen $value
            }
            --netlists - --config - --limits - --jobs - --out - --work - --lef {
                dict set options $word $value
            }
            default {
                char::usage
            }
        }
    }
    foreach key {--netlists --config --limits} {
        if {![dict exists $options $key]} {
            char::usage
        }
    }
    if {[llength $names] == 0} {
        char::usage
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set out [cells::inside_build [dict get $options --out]]
    set work [cells::inside_build [dict get $options --work]]

    if {![string is integer -strict [dict get $options --jobs]] || [dict get $options --jobs] < 1} {
        char::usage
    }

    # the default gmin of 1e-12 S passes more current than the cells leak
    set spice [toml::get [toml::read [dict get $options --config]] spice options]
    if {![regexp -nocase {\mgmin\s*=} $spice]} {
        error "the \[spice\] options of [dict get $options --config] set no gmin"
    }
    set corners {}
    foreach corner [toml::get [toml::read [dict get $options --limits]] corner] {
        if {[llength $chosen] == 0 || [dict get $corner name] in $chosen} {
            lappend corners $corner
        }
    }
    foreach name $chosen {
        if {$name ni [lmap corner $corners {dict get $corner name}]} {
            error "no corner $name in [dict get $options --limits]"
        }
    }

    # cell decks
    set jobs [dict create]
    set decks {}
    foreach name $names {
        set cell [cells::get $name]
        if {[dict exists $cell physical]} {
            continue
        }
        set netlist [char::netlist [dict get $options --netlists] $name]
        foreach corner $corners {
            set header [ngspice::header $corner $spice $::env(PDK_ROOT)]
            set folder [file join $work $name [dict get $corner name]]
            if {[dict exists $cell ff]} {
                set job [dict merge [sequential::deck $name $cell $corner $header $netlist $folder] \
                    [dict create header $header netlist $netlist folder $folder]]
            } else {
                set job [char::deck $name $cell $corner $header $netlist $folder]
            }
            dict set jobs $name [dict get $corner name] $job
            lappend decks [dict get $job deck]
        }
    }
    set seconds [ngspice::run $decks [dict get $options --jobs]]

    # flop searches, bracketed from the CLK to Q tables, stage by stage
    set searches [dict create]
    set more {}
    foreach stage $sequential::stages {
        set staged {}
        foreach name $names {
            set cell [cells::get $name]
            if {![dict exists $cell ff]} {
                continue
            }
            foreach corner $corners {
                set corner_name [dict get $corner name]
                set title "$name at $corner_name"
                set job [dict get $jobs $name $corner_name]
                set values [char::measurements $job]
                set grid [char::grid $corner]
                set done [expr {[dict exists $searches $name $corner_name] ? [dict get $searches $name $corner_name] : {}}]
                set list [sequential::searches $grid [sequential::references $title $values $grid] $stage \
                    [sequential::stage_widths $title $done]]
                puts [sequential::resolution_text $title $list]
                dict for {group members} [sequential::groups $list] {
                    set search_job [sequential::search_deck $name $cell $corner [dict get $job header] [dict get $job netlist] \
                        [dict get $job folder] $group $members]
                    lappend done $search_job
                    lappend staged [dict get $search_job deck]
                }
                dict set searches $name $corner_name $done
            }
        }
        set seconds [dict merge $seconds [ngspice::run $staged [dict get $options --jobs]]]
        lappend more {*}$staged
    }
    foreach deck [concat $decks $more] {
        puts [format "%-60s %6.1f s" $deck [dict get $seconds $deck]]
    }

    # one library per corner
    file mkdir $out
    foreach corner $corners {
        set corner_name [dict get $corner name]
        set entries {}
        foreach name $names {
            set cell [cells::get $name]
            set entry [dict create name $name area [char::area $name [dict get $options --lef] $widths] \
                footprint [dict get $cell footprint] physical [dict exists $cell physical] \
                supplies [cells::supplies $cell] leakage {} inputs {} outputs {} timing {}]
            if {[dict exists $cell ff]} {
                set entry [dict merge $entry [sequential::figures $name $cell $corner [dict get $jobs $name $corner_name] \
                    [dict get $searches $name $corner_name]]]
            } elseif {![dict exists $cell physical]} {
                set entry [dict merge $entry [char::figures $name $cell $corner [dict get $jobs $name $corner_name]]]
            }
            lappend entries $entry
        }
        set path [file join $out zipdelaygen__$corner_name.lib]
        liberty::write $path "written by char/char.tcl from ngspice runs" \
            zipdelaygen__$corner_name $corner [char::grid $corner] $entries
        puts "wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
