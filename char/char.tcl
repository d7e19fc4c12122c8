set here [file dirname [file normalize [info script]]]
source [file join $here toml.tcl]
source [file join $here ngspice.tcl]
source [file join $here cells.tcl]
source [file join $here liberty.tcl]

namespace eval char {}

set char::row_height 2.38

# slews in ns (20 to 80 %), loads in fF; settle is the time in ns per fF of
# load, by output edge, after which the output must have reached its rail
set char::grids {
    tt_027C_0v50 {
        slews {2 6 18 55 160 500 1500}
        loads {0.5 1 2 4 8 16 32}
        settle {rise 250 fall 30}
    }
    ss_n40C_0v50 {
        slews {100 300 1000 3500 12000 45000 150000}
        loads {0.5 1 2 4 8 16 32}
        settle {rise 25000 fall 1000}
    }
}

# time steps per window
set char::steps 2000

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

# deck of one cell at one corner: every table point, then every leakage state
proc char::deck {name cell corner header netlist folder} {
    set grid [char::grid $corner]
    set vdd [dict get $corner vdd]
    set inputs [dict get $cell inputs]
    if {[llength $inputs] != 1} {
        error "$name: only cells of one input are characterised so far"
    }
    set input [lindex $inputs 0]
    set arc [lindex [dict get $cell arcs] 0]
    set output [dict get $arc to]
    set in [string tolower $input]
    set out [string tolower $output]

    # every supply port has a source of its own, so that the power of each is known
    set nodes {}
    set sources {}
    set powered {}
    set returned {}
    foreach port [string toupper [ngspice::subckt_ports $netlist $name]] {
        if {$port ni [dict get $cell ports]} {
            error "$netlist: port $port of $name is not in its cell description"
        }
        set node [string tolower $port]
        lappend nodes $node
        if {[dict exists $cells::supplies $port]} {
            set high [expr {[dict get $cells::supplies $port level] eq "vdd"}]
            lappend sources "v$node $node 0 [expr {$high ? $vdd : 0}]"
            lappend [expr {$high ? "powered" : "returned"}] "i(v$node)"
        }
    }
    set supply_current [join $powered " + "]
    if {[llength $returned] == 0} {
        error "$netlist: $name has no supply port at 0 V"
    }
    if {[llength $nodes] != [llength [dict get $cell ports]]} {
        error "$netlist: $name has ports [ngspice::subckt_ports $netlist $name], expected [dict get $cell ports]"
    }

    set lines [list "$name at [dict get $corner name], written by char/char.tcl"]
    lappend lines [string trimright $header]
    lappend lines ".include [file normalize $netlist]"
    lappend lines {*}$sources
    lappend lines "xdut $nodes $name"
    lappend lines "va $in 0 dc 0 pwl(0 0 1e-9 0)"
    lappend lines "cl $out 0 1e-15"
    lappend lines ".control"

    set names {}
    set windows [dict create]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set middle [list [expr {[llength $slews] / 2}] [expr {[llength $loads] / 2}]]
    set half [expr {0.5 * $vdd}]
    set falling [expr {[dict get $arc sense] eq "negative_unate"}]
    foreach slew $slews i [lsearch -all $slews *] {
        foreach load $loads j [lsearch -all $loads *] {
            set point ${i}_$j
            set ramp [expr {$slew / 0.6 * 1e-9}]
            foreach edge {rise fall} {
                set window [expr {2 * $ramp + [dict get $grid settle $edge] * ($load + 2) * 1e-9}]
                set step [expr {$window / $char::steps}]
                set from [expr {($edge eq "fall") == $falling ? 0 : $vdd}]
                set to [expr {$vdd - $from}]
                set inedge [expr {$from == 0 ? "rise" : "fall"}]
                set start [expr {($edge eq "rise" ? 0.2 : 0.8) * $vdd}]
                set stop [expr {($edge eq "rise" ? 0.8 : 0.2) * $vdd}]
                dict set windows $edge,$point $window

                lappend lines "alter cl [char::value [expr {$load * 1e-15}]]"
                lappend lines "alter @va\[dc\] = $from"
                lappend lines "alter @va\[pwl\] = \[ 0 $from [char::value $ramp] $from\
                    [char::value [expr {2 * $ramp}]] $to [char::value $window] $to \]"
                lappend lines "tran [char::value $step] [char::value $window] 0 [char::value $step]"
                lappend lines "let supply_current = $supply_current"
                lappend lines "meas tran delay_${edge}_$point trig v($in) val=$half $inedge=1 targ v($out) val=$half $edge=1"
                lappend lines "meas tran slew_${edge}_$point trig v($out) val=$start $edge=1 targ v($out) val=$stop $edge=1"
                lappend lines "meas tran charge_${edge}_$point integ supply_current from=0 to=[char::value $window]"
                lappend lines "meas tran final_${edge}_$point find v($out) at=[char::value [expr {$window - $step}]]"
                lappend names delay_${edge}_$point slew_${edge}_$point charge_${edge}_$point final_${edge}_$point
                if {[list $i $j] eq $middle} {
                    lappend lines "meas tran input_$inedge integ i(va) from=0 to=[char::value $window]"
                    lappend names input_$inedge
                }
            }
        }
    }

    # Leakage is the power of every source, the input's gate leakage included,
    # written by KCL in the currents of the sources at 0 V. The sources at VDD
    # feed the wells through the models' 50 ohm body resistors and read about
    # 2^-55 A of solver rounding, more than the devices draw at ss.
    foreach level {0 1} {
        set vin [expr {$level * $vdd}]
        lappend lines "alter @va\[dc\] = $vin"
        lappend lines "op"
        lappend lines "let leakage_$level = -([join $returned { + }]) * $vdd + i(va) * ([expr {$vin - $vdd}])"
        lappend lines "print leakage_$level"
        lappend names leakage_$level
    }
    lappend lines ".endc" ".end"

    set path [file join $folder $name.spice]
    file mkdir $folder
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [dict create deck $path names $names windows $windows]
}

# liberty figures of one cell at one corner from its deck's output
proc char::figures {name cell corner job} {
    set grid [char::grid $corner]
    set vdd [dict get $corner vdd]
    set deck [dict get $job deck]
    set values [ngspice::measurements [file rootname $deck].log [dict get $job names]]
    set arc [lindex [dict get $cell arcs] 0]
    set input [lindex [dict get $cell inputs] 0]

    set leakage [dict create]
    foreach level {0 1} {
        set power [expr {-[dict get $values leakage_$level] * 1e12}]
        if {$power <= 0} {
            error "leakage of $name with $input = $level is $power pW in deck $deck"
        }
        dict set leakage $level $power
    }

    set tables [dict create]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    foreach edge {rise fall} {
        set after [expr {($edge eq "fall") == ([dict get $arc sense] eq "negative_unate")}]
        set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
        foreach table {delay slew energy} {
            set rows {}
            foreach i [lsearch -all $slews *] {
                set row {}
                foreach j [lsearch -all $loads *] {
                    set point ${i}_$j
                    set final [dict get $values final_${edge}_$point]
                    if {abs($final - $rail) > 0.02 * $vdd} {
                        error "$name: output $edge not settled at the end of its window ($final V) at point $point of deck $deck"
                    }
                    set window [dict get $job windows $edge,$point]
                    set load [lindex $loads $j]
                    switch $table {
                        delay {
                            lappend row [expr {[dict get $values delay_${edge}_$point] * 1e9}]
                        }
                        slew {
                            lappend row [expr {[dict get $values slew_${edge}_$point] * 1e9}]
                        }
                        energy {
                            set energy [expr {-[dict get $values charge_${edge}_$point] * $vdd \
                                - [dict get $leakage $after] * 1e-12 * $window}]
                            if {$edge eq "rise"} {
                                set energy [expr {$energy - $load * 1e-15 * $vdd * $vdd}]
                            }
                            lappend row [expr {$energy * 1e15}]
                        }
                    }
                }
                lappend rows $row
            }
            dict set tables $edge $table $rows
        }
    }

    set input_in [expr {-[dict get $values input_rise] / $vdd * 1e15}]
    set input_out [expr {[dict get $values input_fall] / $vdd * 1e15}]
    set when [dict create 0 "!$input" 1 $input]
    set arcs [list [dict create from [dict get $arc from] to [dict get $arc to] sense [dict get $arc sense] \
        cell_rise [dict get $tables rise delay] rise_transition [dict get $tables rise slew] \
        cell_fall [dict get $tables fall delay] fall_transition [dict get $tables fall slew] \
        rise_power [dict get $tables rise energy] fall_power [dict get $tables fall energy]]]
    return [dict create \
        leakage [list [dict get $when 0] [dict get $leakage 0] [dict get $when 1] [dict get $leakage 1]] \
        inputs [list $input [dict create rise_capacitance $input_in fall_capacitance $input_out]] \
        timing $arcs]
}

# a folder of CELL.spice, or a path with {cell} in it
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
            set job [char::deck $name $cell $corner $header $netlist $folder]
            dict set jobs $name [dict get $corner name] $job
            lappend decks [dict get $job deck]
        }
    }

    set seconds [ngspice::run $decks [dict get $options --jobs]]
    foreach deck $decks {
        puts [format "%-60s %6.1f s" $deck [dict get $seconds $deck]]
    }

    file mkdir $out
    foreach corner $corners {
        set corner_name [dict get $corner name]
        set entries {}
        foreach name $names {
            set cell [cells::get $name]
            set entry [dict create name $name area [char::area $name [dict get $options --lef] $widths] \
                footprint [dict get $cell footprint] physical [dict exists $cell physical] \
                supplies [cells::supplies $cell] leakage {} inputs {} outputs {} timing {}]
            if {![dict exists $cell physical]} {
                set entry [dict merge $entry [char::figures $name $cell $corner [dict get $jobs $name $corner_name]]]
                dict set entry outputs [dict get $cell outputs]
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
