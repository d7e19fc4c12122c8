namespace eval cells {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

set cells::supplies {
    VPWR {pg_type primary_power bias VPB level vdd}
    VGND {pg_type primary_ground bias VNB level 0}
    VPB {pg_type nwell level vdd}
    VNB {pg_type pwell level 0}
}

# an arc is combinational unless it has a type. three_state is the condition
# under which an output floats, and ff names the state, its inverse, and the
# clock and data pins of a positive-edge flop.
set cells::all {
    zdg_inv_1 {
        ports {A VGND VNB VPB VPWR Y}
        inputs {A}
        outputs {Y {function "!A"}}
        arcs {{from A to Y sense negative_unate}}
        footprint zdg_inv
    }
    zdg_clkinv_1 {
        ports {A CLK VGND VNB VPB VPWR Y}
        inputs {A CLK}
        outputs {Y {function "!A" three_state "!CLK"}}
        arcs {
            {from A to Y sense negative_unate}
            {from CLK to Y sense positive_unate type three_state_enable}
            {from CLK to Y sense negative_unate type three_state_disable}
        }
        footprint zdg_clkinv
    }
    zdg_dcdly_1 {
        ports {A E[0] VGND VNB VPB VPWR Y}
        inputs {A E[0]}
        outputs {Y {function "!A"}}
        arcs {{from A to Y sense negative_unate}}
        footprint zdg_dcdly
    }
    zdg_dfc2_1 {
        ports {CLK D VGND VNB VPB VPWR Q}
        inputs {CLK D}
        outputs {Q {function "IQ"}}
        ff {IQ IQN clocked_on CLK next_state D}
        arcs {{from CLK to Q sense non_unate type rising_edge}}
        footprint zdg_dfc2
    }
    zdg_tap_1 {
        ports {VGND VPWR}
        inputs {}
        outputs {}
        arcs {}
        footprint zdg_tap
        physical 1
    }
    zdg_fill_1 {
        ports {VGND VNB VPB VPWR}
        inputs {}
        outputs {}
        arcs {}
        footprint zdg_fill
        physical 1
    }
}

set cells::arc_types {combinational three_state_enable three_state_disable rising_edge}

proc cells::get {name} {
    if {![dict exists $cells::all $name]} {
        error "unknown cell $name"
    }
    set cell [dict get $cells::all $name]
    cells::check $name $cell
    return $cell
}

proc cells::supplies {cell} {
    set list {}
    foreach port [dict get $cell ports] {
        if {[dict exists $cells::supplies $port]} {
            lappend list $port
        }
    }
    return $list
}

proc cells::check {name cell} {
    foreach key {ports inputs outputs arcs footprint} {
        if {![dict exists $cell $key]} {
            error "$name: no $key in its description"
        }
    }
    set ports [dict get $cell ports]
    foreach port $ports {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?$} $port]} {
            error "$name: cannot read the port name '$port'"
        }
        if {[llength [lsearch -all -exact $ports $port]] > 1} {
            error "$name: port $port is listed twice"
        }
    }
    set inputs [dict get $cell inputs]
    foreach pin $inputs {
        if {$pin ni $ports || [dict exists $cells::supplies $pin]} {
            error "$name: input $pin is no signal port"
        }
    }
    set variables {}
    if {[dict exists $cell ff]} {
        set variables [cells::ff_variables $name $cell]
    }
    if {[llength [dict get $cell outputs]] % 2} {
        error "$name: cannot read its outputs"
    }
    dict for {pin info} [dict get $cell outputs] {
        if {$pin ni $ports || [dict exists $cells::supplies $pin] || $pin in $inputs} {
            error "$name: output $pin is no signal port"
        }
        if {[llength $info] % 2 || ![dict exists $info function]} {
            error "$name: output $pin has no function"
        }
        dict for {key expression} $info {
            if {$key ni {function three_state}} {
                error "$name: output $pin has an unknown key $key"
            }
            foreach used [cells::pins_in $expression] {
                if {$used ni $inputs && ($key ne "function" || $used ni $variables)} {
                    error "$name: the $key of $pin names $used, which is no input"
                }
            }
        }
    }
    foreach port $ports {
        if {![dict exists $cells::supplies $port] && $port ni $inputs && ![dict exists [dict get $cell outputs] $port]} {
            error "$name: port $port is neither an input nor an output"
        }
    }
    cells::buses $ports

    foreach arc [dict get $cell arcs] {
        if {[llength $arc] % 2 || ![dict exists $arc from] || ![dict exists $arc to] || ![dict exists $arc sense]} {
            error "$name: cannot read the arc '$arc'"
        }
        if {[dict get $arc from] ni $inputs} {
            error "$name: arc from [dict get $arc from], which is no input"
        }
        if {![dict exists [dict get $cell outputs] [dict get $arc to]]} {
            error "$name: arc to [dict get $arc to], which is no output"
        }
        if {[cells::arc_type $arc] ni $cells::arc_types} {
            error "$name: arc type [cells::arc_type $arc] is not one of $cells::arc_types"
        }
        if {[cells::arc_type $arc] eq "rising_edge"} {
            cells::edge_arc $name $cell $arc
            continue
        }
        if {[dict get $arc sense] ni {positive_unate negative_unate}} {
            error "$name: arc sense [dict get $arc sense] is not positive_unate or negative_unate"
        }
        cells::states $name $cell $arc
    }
}

# ff state and inverse
proc cells::ff_variables {name cell} {
    set ff [dict get $cell ff]
    if {[llength $ff] != 6} {
        error "$name: cannot read its ff '$ff'"
    }
    set variables [lrange $ff 0 1]
    set options [lrange $ff 2 end]
    foreach variable $variables {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $variable] || $variable in [dict get $cell ports]} {
            error "$name: the ff variable '$variable' is no name of its own"
        }
    }
    if {[lindex $variables 0] eq [lindex $variables 1]} {
        error "$name: the ff names [lindex $variables 0] twice"
    }
    foreach key {clocked_on next_state} {
        if {![dict exists $options $key]} {
            error "$name: the ff has no $key"
        }
        if {[dict get $options $key] ni [dict get $cell inputs]} {
            error "$name: the $key of the ff is '[dict get $options $key]', which is no input"
        }
    }
    if {[dict size $options] != 2} {
        error "$name: cannot read its ff '$ff'"
    }
    if {[dict get $options clocked_on] eq [dict get $options next_state]} {
        error "$name: the ff is clocked on its own data"
    }
    return $variables
}

# rising_edge arc checks
proc cells::edge_arc {name cell arc} {
    if {![dict exists $cell ff]} {
        error "$name: rising_edge arc in a cell with no ff"
    }
    set clock [dict get [lrange [dict get $cell ff] 2 end] clocked_on]
    if {[dict get $arc from] ne $clock} {
        error "$name: rising_edge arc from [dict get $arc from], and the ff is clocked on $clock"
    }
    if {[dict get $arc sense] ne "non_unate"} {
        error "$name: rising_edge arc of sense [dict get $arc sense], not non_unate"
    }
    set function [dict get $cell outputs [dict get $arc to] function]
    if {$function ni [lrange [dict get $cell ff] 0 1]} {
        error "$name: rising_edge arc to [dict get $arc to], whose function $function is no ff variable"
    }
}

proc cells::arc_type {arc} {
    if {[dict exists $arc type]} {
        return [dict get $arc type]
    }
    return combinational
}

# words of a Liberty expression. A space between two pins, Liberty's other
# AND, is refused.
proc cells::tokens {expression} {
    set tokens {}
    set rest $expression
    while {[string trim $rest] ne ""} {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?)(.*)$} $rest -> token rest]} {
            lappend tokens [list pin $token]
        } elseif {[regexp {^\s*([!&*|+^()01])(.*)$} $rest -> token rest]} {
            lappend tokens [list operator $token]
        } else {
            error "cannot read the expression '$expression'"
        }
    }
    if {[llength $tokens] == 0} {
        error "cannot read the expression '$expression'"
    }
    return $tokens
}

proc cells::pins_in {expression} {
    set pins {}
    foreach token [cells::tokens $expression] {
        lassign $token kind text
        if {$kind eq "pin" && $text ni $pins} {
            lappend pins $text
        }
    }
    return $pins
}

# value under levels by pin
proc cells::evaluate {expression levels} {
    set script {}
    foreach token [cells::tokens $expression] {
        lassign $token kind text
        if {$kind eq "pin"} {
            if {![dict exists $levels $text]} {
                error "the expression '$expression' names $text, which has no level"
            }
            lappend script [dict get $levels $text]
        } else {
            lappend script [string map {& && * && | || + ||} $text]
        }
    }
    if {[catch {expr [join $script " "]} value] || ![string is integer -strict $value]} {
        error "cannot read the expression '$expression'"
    }
    return [expr {$value != 0}]
}

# level combinations, first pin most significant
proc cells::combinations {pins} {
    set list {}
    set count [llength $pins]
    for {set n 0} {$n < (1 << $count)} {incr n} {
        set levels {}
        foreach pin $pins k [lsearch -all $pins *] {
            lappend levels $pin [expr {($n >> ($count - 1 - $k)) & 1}]
        }
        lappend list $levels
    }
    return $list
}

# side states of an arc
proc cells::states {name cell arc} {
    set from [dict get $arc from]
    set to [dict get $arc to]
    set info [dict get $cell outputs $to]
    set function [dict get $info function]
    set off [expr {[dict exists $info three_state] ? [dict get $info three_state] : "0"}]
    set rising [expr {[dict get $arc sense] eq "positive_unate"}]
    set type [cells::arc_type $arc]
    set others [lsearch -all -inline -exact -not [dict get $cell inputs] $from]
    if {$type ne "combinational" && $from ni [cells::pins_in $off]} {
        error "$name: $type arc from $from, which its output's three_state does not name"
    }

    set states {}
    foreach side [cells::combinations $others] {
        set low [dict merge $side [list $from 0]]
        set high [dict merge $side [list $from 1]]
        set floats [list [cells::evaluate $off $low] [cells::evaluate $off $high]]
        set values [list [cells::evaluate $function $low] [cells::evaluate $function $high]]
        if {$type eq "combinational"} {
            if {$floats ne {0 0} || [lindex $values 0] == [lindex $values 1]} {
                continue
            }
            if {[lindex $values 1] != $rising} {
                error "$name: $from to $to is [dict get $arc sense], and the function says otherwise with [cells::when $side]"
            }
            set moves [list rise [list [expr {!$rising}] $rising] fall [list $rising [expr {!$rising}]]]
        } else {
            if {[lindex $floats 0] == [lindex $floats 1]} {
                continue
            }
            set enabling [expr {[lindex $floats 1] == 0}]
            set enable_sense [expr {$type eq "three_state_enable" ? $rising : !$rising}]
            if {$enabling != $enable_sense} {
                error "$name: $type from $from to $to is [dict get $arc sense], and the three_state says otherwise"
            }
            set value [lindex $values $enabling]
            set edge [expr {$value ? "rise" : "fall"}]
            if {$type eq "three_state_enable"} {
                set moves [list $edge [list [expr {!$enabling}] $enabling]]
            } else {
                set moves [list [expr {$value ? "fall" : "rise"}] [list $enabling [expr {!$enabling}]]]
            }
        }
        lappend states [dict create levels $side moves $moves]
    }
    if {[llength $states] == 0} {
        error "$name: $from never moves $to"
    }
    return $states
}

# when of levels, as !A&CLK
proc cells::when {levels} {
    set terms {}
    dict for {pin level} $levels {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# bus bits in port order
proc cells::buses {ports} {
    set buses [dict create]
    foreach port $ports {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\[([0-9]+)\]$} $port -> bus bit]} {
            dict lappend buses $bus $bit
        }
    }
    dict for {bus bits} $buses {
        set step [expr {[llength $bits] > 1 ? [lindex $bits 1] - [lindex $bits 0] : 1}]
        foreach bit $bits k [lsearch -all $bits *] {
            if {abs($step) != 1 || $bit != [lindex $bits 0] + $k * $step} {
                error "the bits of bus $bus do not follow each other: $bits"
            }
        }
        if {$bus in $ports} {
            error "port $bus is also a bus"
        }
    }
    return $buses
}

proc cells::lef_size {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "no SIZE line in $path"
    }
    return [list $width $height]
}

# generated files go under the project's build/ and nowhere else, so that
# the sign-off compares them with the committed views
proc cells::inside_build {path} {
    variable root
    set build [file join $root build]
    set normal [file normalize $path]
    if {[string first $build/ $normal/] != 0} {
        error "$path is outside $build"
    }
    return $path
}
