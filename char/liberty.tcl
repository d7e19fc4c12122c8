namespace eval liberty {}

proc liberty::number {value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "not a finite number: '$value'"
    }
    return [format %.6g $value]
}

proc liberty::quoted_list {values} {
    return "\"[join [lmap value $values {liberty::number $value}] {, }]\""
}

# table of two indexes
proc liberty::table {indent name template index1 index2 rows} {
    if {[llength $rows] != [llength $index1]} {
        error "table $name: [llength $rows] rows for [llength $index1] index_1 values"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index2]} {
            error "table $name: a row of [llength $row] values for [llength $index2] index_2 values"
        }
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$name (\"$template\") \{"]
    lappend lines "$pad    index_1([liberty::quoted_list $index1]);"
    lappend lines "$pad    index_2([liberty::quoted_list $index2]);"
    set quoted [lmap row $rows {liberty::quoted_list $row}]
    lappend lines "$pad    values([join $quoted ", \\\n$pad        "]);"
    lappend lines "$pad\}"
    return [join $lines \n]
}

# table of one index
proc liberty::vector {indent name template index values} {
    if {[llength $values] != [llength $index]} {
        error "table $name: [llength $values] values for [llength $index] index_1 values"
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$name (\"$template\") \{"]
    lappend lines "$pad    index_1([liberty::quoted_list $index]);"
    lappend lines "$pad    values([liberty::quoted_list $values]);"
    lappend lines "$pad\}"
    return [join $lines \n]
}

proc liberty::input_templates {cells} {
    set templates {}
    foreach cell $cells {
        foreach {pin info} [dict get $cell inputs] {
            if {[dict exists $info constraints]} {
                foreach group [dict get $info constraints] {
                    lappend templates [list constraint [llength [dict get $group index1]] [llength [dict get $group index2]]]
                }
            }
            if {[dict exists $info widths]} {
                lappend templates [list width [llength [dict get $info widths index]]]
            }
            if {[dict exists $info power]} {
                foreach group [dict get $info power] {
                    lappend templates [list energy [llength [dict get $group index]]]
                }
            }
        }
    }
    return [lsort -unique $templates]
}

proc liberty::template_name {kind args} {
    return ${kind}_[join $args x]
}

proc liberty::placeholder {count} {
    set list {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend list $i
    }
    return [liberty::quoted_list $list]
}

proc liberty::write {path source library corner grid cells} {
    set vdd [dict get $corner vdd]
    set size [llength [dict get $grid slews]]x[llength [dict get $grid loads]]
    set out {}
    lappend out "/* $source */"
    lappend out "library (\"$library\") \{"
    lappend out {    technology ("cmos");}
    lappend out {    delay_model : "table_lookup";}
    lappend out {    bus_naming_style : "%s[%d]";}
    lappend out {    time_unit : "1ns";}
    lappend out {    voltage_unit : "1V";}
    lappend out {    current_unit : "1nA";}
    lappend out {    pulling_resistance_unit : "1kohm";}
    lappend out {    leakage_power_unit : "1pW";}
    lappend out {    capacitive_load_unit (1, "ff");}
    lappend out {    default_cell_leakage_power : 0;}
    lappend out {    default_fanout_load : 1;}
    lappend out {    default_inout_pin_cap : 0;}
    lappend out {    default_input_pin_cap : 0;}
    lappend out {    default_output_pin_cap : 0;}
    lappend out "    default_max_transition : [liberty::number [lindex [dict get $grid slews] end]];"
    lappend out "    default_operating_conditions : \"[dict get $corner name]\";"
    lappend out "    nom_process : 1;"
    lappend out "    nom_temperature : [liberty::number [dict get $corner temp]];"
    lappend out "    nom_voltage : [liberty::number $vdd];"
    foreach edge {rise fall} {
        lappend out "    input_threshold_pct_$edge : 50;"
        lappend out "    output_threshold_pct_$edge : 50;"
        lappend out "    slew_lower_threshold_pct_$edge : 20;"
        lappend out "    slew_upper_threshold_pct_$edge : 80;"
    }
    lappend out {    slew_derate_from_library : 1;}
    lappend out "    operating_conditions (\"[dict get $corner name]\") \{"
    lappend out "        process : 1;"
    lappend out "        temperature : [liberty::number [dict get $corner temp]];"
    lappend out "        voltage : [liberty::number $vdd];"
    lappend out "        tree_type : \"balanced_tree\";"
    lappend out "    \}"
    foreach {name level} [list VPWR $vdd VGND 0 VPB $vdd VNB 0] {
        lappend out "    voltage_map (\"$name\", [liberty::number $level]);"
    }
    set placeholder1 [liberty::placeholder [llength [dict get $grid slews]]]
    set placeholder2 [liberty::placeholder [llength [dict get $grid loads]]]
    foreach {kind name variable1} [list lu_table_template delay_$size input_net_transition \
                                       power_lut_template energy_$size input_transition_time] {
        lappend out "    $kind (\"$name\") \{"
        lappend out "        variable_1 : \"$variable1\";"
        lappend out "        variable_2 : \"total_output_net_capacitance\";"
        lappend out "        index_1($placeholder1);"
        lappend out "        index_2($placeholder2);"
        lappend out "    \}"
    }

    # input pin templates
    foreach template [liberty::input_templates $cells] {
        set counts [lassign $template kind]
        set variables [dict get {
            constraint {constrained_pin_transition related_pin_transition}
            width {related_pin_transition}
            energy {input_transition_time}
        } $kind]
        set group [expr {$kind eq "energy" ? "power_lut_template" : "lu_table_template"}]
        lappend out "    $group (\"[liberty::template_name $kind {*}$counts]\") \{"
        foreach variable $variables n [lrange {1 2} 0 [llength $variables]-1] {
            lappend out "        variable_$n : \"$variable\";"
        }
        foreach count $counts n [lrange {1 2} 0 [llength $counts]-1] {
            lappend out "        index_$n\([liberty::placeholder $count]);"
        }
        lappend out "    \}"
    }

    # bus types
    set types {}
    foreach cell $cells {
        dict for {bus bits} [cells::buses [dict keys [dict get $cell inputs]]] {
            lappend types [liberty::bus_type $bits]
        }
    }
    foreach type [lsort -unique $types] {
        lassign $type name from to
        lappend out "    type (\"$name\") \{"
        lappend out "        base_type : \"array\";"
        lappend out "        data_type : \"bit\";"
        lappend out "        bit_width : [expr {abs($from - $to) + 1}];"
        lappend out "        bit_from : $from;"
        lappend out "        bit_to : $to;"
        lappend out "        downto : [expr {$from > $to ? "true" : "false"}];"
        lappend out "    \}"
    }

    # cells
    foreach cell $cells {
        lappend out ""
        lappend out [liberty::cell $cell $size [dict get $grid slews] [dict get $grid loads]]
    }
    lappend out "\}"

    set channel [open $path w]
    puts $channel [join $out \n]
    close $channel
}

# bus type and bit range
proc liberty::bus_type {bits} {
    return [list bus_[lindex $bits 0]_[lindex $bits end] [lindex $bits 0] [lindex $bits end]]
}

proc liberty::cell {cell size slews loads} {
    set out {}
    lappend out "    cell (\"[dict get $cell name]\") \{"
    lappend out "        area : [liberty::number [dict get $cell area]];"
    lappend out "        cell_footprint : \"[dict get $cell footprint]\";"
    if {[dict get $cell physical]} {
        lappend out "        dont_use : true;"
    }
    set leakage [dict get $cell leakage]
    if {[llength $leakage] > 0} {
        set total 0.0
        foreach {when value} $leakage {
            lappend out "        leakage_power () \{"
            lappend out "            value : [liberty::number $value];"
            lappend out "            when : \"$when\";"
            lappend out "        \}"
            set total [expr {$total + $value}]
        }
        lappend out "        cell_leakage_power : [liberty::number [expr {$total / ([llength $leakage] / 2)}]];"
    }
    if {[dict exists $cell ff]} {
        set options [lrange [dict get $cell ff] 2 end]
        lappend out "        ff (\"[lindex [dict get $cell ff] 0]\", \"[lindex [dict get $cell ff] 1]\") \{"
        lappend out "            clocked_on : \"[dict get $options clocked_on]\";"
        lappend out "            next_state : \"[dict get $options next_state]\";"
        lappend out "        \}"
    }

    set supplies [dict get $cell supplies]
    foreach pin [lsort $supplies] {
        set info [dict get $cells::supplies $pin]
        lappend out "        pg_pin (\"$pin\") \{"
        lappend out "            pg_type : \"[dict get $info pg_type]\";"
        if {[dict exists $info bias] && [dict get $info bias] in $supplies} {
            lappend out "            related_bias_pin : \"[dict get $info bias]\";"
        }
        if {[string match *well [dict get $info pg_type]]} {
            lappend out "            physical_connection : \"device_layer\";"
        }
        lappend out "            voltage_name : \"$pin\";"
        lappend out "        \}"
    }

    # bus bits inside their bus
    set inputs [dict get $cell inputs]
    set buses [cells::buses [dict keys $inputs]]
    set written {}
    foreach {pin info} $inputs {
        if {![regexp {^(.*)\[[0-9]+\]$} $pin -> bus]} {
            lappend out [liberty::input_pin 8 $pin $info $slews]
        } elseif {$bus ni $written} {
            lappend written $bus
            lappend out "        bus (\"$bus\") \{"
            lappend out "            bus_type : \"[lindex [liberty::bus_type [dict get $buses $bus]] 0]\";"
            lappend out "            direction : \"input\";"
            foreach bit [dict get $buses $bus] {
                lappend out [liberty::input_pin 12 $bus\[$bit\] [dict get $inputs $bus\[$bit\]] $slews]
            }
            lappend out "        \}"
        }
    }

    foreach {pin info} [dict get $cell outputs] {
        lappend out "        pin (\"$pin\") \{"
        lappend out "            direction : \"output\";"
        lappend out "            function : \"([dict get $info function])\";"
        if {[dict exists $info three_state]} {
            foreach edge {rise fall} {
                if {![dict exists $info ${edge}_capacitance]} {
                    error "[dict get $cell name]: the three-state output $pin has no ${edge}_capacitance with its driver off"
                }
            }
            set rise [dict get $info rise_capacitance]
            set fall [dict get $info fall_capacitance]
            lappend out "            three_state : \"([dict get $info three_state])\";"
            lappend out "            capacitance : [liberty::number [expr {($rise + $fall) / 2.0}]];"
            lappend out "            rise_capacitance : [liberty::number $rise];"
            lappend out "            fall_capacitance : [liberty::number $fall];"
        }
        lappend out "            max_capacitance : [liberty::number [lindex $loads end]];"
        lappend out "            power_down_function : \"(!VPWR + VGND)\";"
        lappend out "            related_power_pin : \"VPWR\";"
        lappend out "            related_ground_pin : \"VGND\";"
        foreach arc [dict get $cell timing] {
            if {[dict get $arc to] ne $pin} {
                continue
            }
            set type [expr {[dict exists $arc type] ? [dict get $arc type] : "combinational"}]
            set when {}
            if {[dict exists $arc when]} {
                set when [list "                when : \"[dict get $arc when]\";"]
            }
            lappend out "            timing () \{"
            lappend out "                related_pin : \"[dict get $arc from]\";"
            lappend out "                timing_sense : \"[dict get $arc sense]\";"
            lappend out "                timing_type : \"$type\";"
            lappend out {*}$when
            set names {cell_rise rise_transition cell_fall fall_transition}
            if {$type eq "three_state_disable"} {
                set names {cell_rise cell_fall}
            }
            foreach name $names {
                lappend out [liberty::table 16 $name delay_$size $slews $loads [dict get $arc $name]]
            }

            # OpenSTA wants transitions on a disable arc too; an output that
            # goes to z makes no edge of its own, so they are zero
            if {$type eq "three_state_disable"} {
                foreach name {rise_transition fall_transition} {
                    lappend out "                $name (\"scalar\") \{" "                    values(\"0\");" "                \}"
                }
            }
            lappend out "            \}"
            if {[dict exists $arc rise_power] || [dict exists $arc fall_power]} {
                lappend out "            internal_power () \{"
                lappend out "                related_pin : \"[dict get $arc from]\";"
                lappend out {*}$when
                foreach name {rise_power fall_power} {
                    lappend out [liberty::table 16 $name energy_$size $slews $loads [dict get $arc $name]]
                }
                lappend out "            \}"
            }
        }
        lappend out "        \}"
    }
    lappend out "    \}"
    return [join $out \n]
}

proc liberty::input_pin {indent pin info slews} {
    set pad [string repeat " " $indent]
    set rise [dict get $info rise_capacitance]
    set fall [dict get $info fall_capacitance]
    set out [list "${pad}pin (\"$pin\") \{"]
    lappend out "$pad    direction : \"input\";"
    if {[dict exists $info clock]} {
        lappend out "$pad    clock : true;"
    }
    lappend out "$pad    capacitance : [liberty::number [expr {($rise + $fall) / 2.0}]];"
    lappend out "$pad    rise_capacitance : [liberty::number $rise];"
    lappend out "$pad    fall_capacitance : [liberty::number $fall];"
    lappend out "$pad    max_transition : [liberty::number [lindex $slews end]];"
    lappend out "$pad    related_power_pin : \"VPWR\";"
    lappend out "$pad    related_ground_pin : \"VGND\";"
    if {[dict exists $info constraints]} {
        foreach group [dict get $info constraints] {
            set template [liberty::template_name constraint [llength [dict get $group index1]] [llength [dict get $group index2]]]
            lappend out "$pad    timing () \{"
            lappend out "$pad        related_pin : \"[dict get $group related]\";"
            lappend out "$pad        timing_type : \"[dict get $group type]\";"
            foreach name {rise_constraint fall_constraint} {
                lappend out [liberty::table [expr {$indent + 8}] $name $template \
                    [dict get $group index1] [dict get $group index2] [dict get $group $name]]
            }
            lappend out "$pad    \}"
        }
    }

    # high pulse in rise_constraint, low in fall_constraint
    if {[dict exists $info widths]} {
        set widths [dict get $info widths]
        set template [liberty::template_name width [llength [dict get $widths index]]]
        lappend out "$pad    timing () \{"
        lappend out "$pad        related_pin : \"$pin\";"
        lappend out "$pad        timing_type : \"min_pulse_width\";"
        foreach {name level} {rise_constraint high fall_constraint low} {
            lappend out [liberty::vector [expr {$indent + 8}] $name $template [dict get $widths index] [dict get $widths $level]]
        }
        lappend out "$pad    \}"
    }
    if {[dict exists $info power]} {
        foreach group [dict get $info power] {
            set template [liberty::template_name energy [llength [dict get $group index]]]
            lappend out "$pad    internal_power () \{"
            lappend out "$pad        when : \"[dict get $group when]\";"
            foreach {name edge} {rise_power rise fall_power fall} {
                lappend out [liberty::vector [expr {$indent + 8}] $name $template [dict get $group index] [dict get $group $edge]]
            }
            lappend out "$pad    \}"
        }
    }
    lappend out "$pad\}"
    return [join $out \n]
}

# items read: {group KIND ARGS CHILDREN}, {simple NAME VALUE}, {complex NAME ARGS}
proc liberty::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    regsub -all {/\*.*?\*/} $text " " text
    if {[string first /* $text] >= 0} {
        error "$path: unclosed comment"
    }
    regsub -all {\\\n} $text " " text
    set tokens [regexp -all -inline {"(?:[^"\\]|\\.)*"|[^\s(){}:;,"]+|[(){}:;,]|"} $text]
    if {"\"" in $tokens} {
        error "$path: unclosed string"
    }
    set position 0
    set items [liberty::statements $tokens position $path]
    if {$position < [llength $tokens]} {
        error "$path: unexpected '[lindex $tokens $position]'"
    }
    return $items
}

proc liberty::statements {tokens position_name path} {
    upvar 1 $position_name position
    set items {}
    while {$position < [llength $tokens] && [lindex $tokens $position] ne "\}"} {
        set name [lindex $tokens $position]
        set next [lindex $tokens [expr {$position + 1}]]
        if {$next eq ":"} {
            set value [liberty::unquote [lindex $tokens [expr {$position + 2}]]]
            if {[lindex $tokens [expr {$position + 3}]] ne ";"} {
                error "$path: no ';' after attribute $name"
            }
            incr position 4
            lappend items [list simple $name $value]
        } elseif {$next eq "("} {
            incr position 2
            set arguments {}
            while {[lindex $tokens $position] ne ")"} {
                if {$position >= [llength $tokens]} {
                    error "$path: unclosed '(' after $name"
                }
                set token [lindex $tokens $position]
                if {$token ne ","} {
                    lappend arguments [liberty::unquote $token]
                }
                incr position
            }
            incr position
            if {[lindex $tokens $position] eq "\{"} {
                incr position
                set children [liberty::statements $tokens position $path]
                if {[lindex $tokens $position] ne "\}"} {
                    error "$path: unclosed group $name"
                }
                incr position
                lappend items [list group $name $arguments $children]
            } else {
                if {[lindex $tokens $position] eq ";"} {
                    incr position
                }
                lappend items [list complex $name $arguments]
            }
        } else {
            error "$path: cannot parse at '$name $next'"
        }
    }
    return $items
}

proc liberty::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# child groups of a kind
proc liberty::groups {items kind {argument *}} {
    set list {}
    foreach item $items {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq $kind && [string match $argument [lindex $item 2 0]]} {
            lappend list $item
        }
    }
    return $list
}

# timing group of a pin by type
proc liberty::timing {cell pin type} {
    set found {}
    foreach group [liberty::groups [lindex $cell 3] pin $pin] {
        foreach timing [liberty::groups [lindex $group 3] timing] {
            set items [lindex $timing 3]
            if {![catch {liberty::attribute $items timing_type} kind] && $kind eq $type} {
                lappend found $items
            }
        }
    }
    if {[llength $found] != 1} {
        error "[lindex $cell 2 0]: [llength $found] $type groups on pin $pin, one expected"
    }
    return [lindex $found 0]
}

# the one child group of a kind
proc liberty::one {items name} {
    set tables [liberty::groups $items $name]
    if {[llength $tables] != 1} {
        error "[llength $tables] $name tables, one expected"
    }
    return [lindex $tables 0]
}

proc liberty::attribute {items name} {
    foreach item $items {
        if {[lindex $item 0] eq "simple" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    error "no attribute $name"
}

# table attributes as numbers
proc liberty::table_parts {group names} {
    set parts [dict create]
    foreach item [lindex $group 3] {
        if {[lindex $item 0] eq "complex"} {
            set numbers {}
            foreach argument [lindex $item 2] {
                lappend numbers [lmap value [split $argument ,] {liberty::number [string trim $value]}]
            }
            dict set parts [lindex $item 1] $numbers
        }
    }
    foreach name $names {
        if {![dict exists $parts $name]} {
            error "table [lindex $group 1]: no $name"
        }
    }
    return $parts
}

# {index_1 values} of one index
proc liberty::vector_values {group} {
    set parts [liberty::table_parts $group {index_1 values}]
    if {[dict exists $parts index_2]} {
        error "table [lindex $group 1]: an index_2 in a table of one index"
    }
    set index [lindex [dict get $parts index_1] 0]
    set values [dict get $parts values]
    if {[llength $values] != 1 || [llength [lindex $values 0]] != [llength $index]} {
        error "table [lindex $group 1]: [llength [concat {*}$values]] values for [llength $index] index_1 values"
    }
    return [list $index [lindex $values 0]]
}

# {index_1 index_2 rows}
proc liberty::table_values {group} {
    set parts [liberty::table_parts $group {index_1 index_2 values}]
    set index1 [lindex [dict get $parts index_1] 0]
    set index2 [lindex [dict get $parts index_2] 0]
    set rows [dict get $parts values]
    if {[llength $rows] != [llength $index1]} {
        error "table [lindex $group 1]: [llength $rows] rows for [llength $index1] index_1 values"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index2]} {
            error "table [lindex $group 1]: a row of [llength $row] values for [llength $index2] index_2 values"
        }
    }
    return [list $index1 $index2 $rows]
}
