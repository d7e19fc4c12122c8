source [file join $root char cells.tcl]
source [file join $root char liberty.tcl]
source [file join $root char specify.tcl]

set scratch [file join $root build test_char seq_liberty]
file delete -force $scratch
file mkdir $scratch

# constraint rows from a first entry
proc rows {first} {
    return [list [list $first [expr {$first + 1}] [expr {$first + 2}]] {3 4 5} {6 7 8}]
}

# A flop library whose rising and falling tables differ everywhere; first
# entries of the constraint and width tables are given, the rest follow.
proc flop_library {path corner first} {
    lassign $first setup_rise setup_fall hold_rise hold_fall high low
    set index {2 55 1500}
    set delay {{400 410} {420 430}}
    set arc [dict create from CLK to Q sense non_unate type rising_edge cell_rise $delay cell_fall {{300 310} {320 330}} \
        rise_transition {{100 110} {120 130}} fall_transition {{40 41} {42 43}} rise_power {{2.2 2.3} {2.4 2.5}} \
        fall_power {{1.9 1.8} {1.7 1.6}}]
    set constraints [list \
        [dict create type setup_rising related CLK index1 $index index2 $index \
            rise_constraint [rows $setup_rise] fall_constraint [rows $setup_fall]] \
        [dict create type hold_rising related CLK index1 $index index2 $index \
            rise_constraint [rows $hold_rise] fall_constraint [rows $hold_fall]]]
    set inputs [dict create \
        CLK [dict create rise_capacitance 2.8 fall_capacitance 2.9 clock 1 \
            widths [dict create index $index high [list $high 215 2525] low [list $low 596 2525]] \
            power [list [dict create when "!D&!Q" index $index rise {3.7 3.6 3.5} fall {3.4 3.3 3.2}]]] \
        D [dict create rise_capacitance 2.6 fall_capacitance 2.7 constraints $constraints \
            power [list [dict create when "!CLK" index $index rise {2.0 2.1 2.2} fall {3.0 3.1 3.2}] \
                [dict create when "CLK" index $index rise {-0.4 -0.41 -0.42} fall {0.45 0.46 0.47}]]]]
    set cell [dict create name zdg_dfc2_1 area 60.214 footprint zdg_dfc2 physical 0 supplies {VGND VNB VPB VPWR} \
        leakage {!CLK&!D&!Q 0.9 CLK&D&Q 1.1} ff {IQ IQN clocked_on CLK next_state D} inputs $inputs \
        outputs {Q {function IQ}} timing [list $arc]]
    set condition [dict create name $corner vdd 0.5 temp 27]
    liberty::write $path "written by the unit tests" zipdelaygen__$corner $condition {slews {2 55} loads {0.5 4}} [list $cell]
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc group_of {items kind {argument *}} {
    set found [liberty::groups $items $kind $argument]
    if {[llength $found] != 1} {
        error "[llength $found] groups $kind $argument"
    }
    return [lindex $found 0]
}

# timing group of a pin by its timing_type
proc timing_of {cell pin type} {
    foreach timing [liberty::groups [lindex [group_of [lindex $cell 3] pin $pin] 3] timing] {
        if {[liberty::attribute [lindex $timing 3] timing_type] eq $type} {
            return $timing
        }
    }
    error "no $type timing on $pin"
}

set path [flop_library [file join $scratch flop.lib] tt {43 266 -39 -243 204 609}]
set text [read_text $path]
check "ff group as written" {
    regexp -inline {\n        ff \("IQ", "IQN"\) \{\n            clocked_on : "CLK";\n            next_state : "D";\n        \}\n} $text
} [list "\n        ff (\"IQ\", \"IQN\") \{\n            clocked_on : \"CLK\";\n            next_state : \"D\";\n        \}\n"]

set library [liberty::read $path]
set top [group_of $library library]
set cell [specify::cell_group $library zdg_dfc2_1]
check "ff group read back" {
    set ff [group_of [lindex $cell 3] ff]
    list [lindex $ff 2] [liberty::attribute [lindex $ff 3] clocked_on] [liberty::attribute [lindex $ff 3] next_state]
} {{IQ IQN} CLK D}
check "CLK is a clock" {liberty::attribute [lindex [group_of [lindex $cell 3] pin CLK] 3] clock} true
check "Q shows IQ" {liberty::attribute [lindex [group_of [lindex $cell 3] pin Q] 3] function} (IQ)

# each table where its edge belongs: a swapped rise and fall fails here
set setup [lindex [timing_of $cell D setup_rising] 3]
check "setup against CLK" {liberty::attribute $setup related_pin} CLK
check "setup of a rising D" {lindex [liberty::table_values [group_of $setup rise_constraint]] 2} {{43 44 45} {3 4 5} {6 7 8}}
check "setup of a falling D" {lindex [liberty::table_values [group_of $setup fall_constraint]] 2 0} {266 267 268}
check "setup indexes, data slew then clock slew" {lrange [liberty::table_values [group_of $setup rise_constraint]] 0 1} \
    {{2 55 1500} {2 55 1500}}
set hold [lindex [timing_of $cell D hold_rising] 3]
check "hold of a rising D" {lindex [liberty::table_values [group_of $hold rise_constraint]] 2 0} {-39 -38 -37}
check "hold of a falling D" {lindex [liberty::table_values [group_of $hold fall_constraint]] 2 0} {-243 -242 -241}
set width [lindex [timing_of $cell CLK min_pulse_width] 3]
check "pulse width against CLK itself" {liberty::attribute $width related_pin} CLK
check "high pulse in rise_constraint" {liberty::vector_values [group_of $width rise_constraint]} {{2 55 1500} {204 215 2525}}
check "low pulse in fall_constraint" {lindex [liberty::vector_values [group_of $width fall_constraint]] 1} {609 596 2525}
set edge [lindex [timing_of $cell Q rising_edge] 3]
check "CLK to Q, non_unate from CLK" {list [liberty::attribute $edge related_pin] [liberty::attribute $edge timing_sense]} {CLK non_unate}
check "CLK to Q rise and fall apart" {
    list [lindex [liberty::table_values [group_of $edge cell_rise]] 2 0 0] [lindex [liberty::table_values [group_of $edge cell_fall]] 2 0 0]
} {400 300}
check "D energy by clock level" {
    lmap power [liberty::groups [lindex [group_of [lindex $cell 3] pin D] 3] internal_power] {
        list [liberty::attribute [lindex $power 3] when] [lindex [liberty::vector_values [group_of [lindex $power 3] rise_power]] 1 0]
    }
} {{!CLK 2} {CLK -0.4}}
check "templates of the inputs' tables" {
    lmap {kind name} {lu_table_template constraint_3x3 lu_table_template width_3 power_lut_template energy_3} {
        set group [group_of [lindex $top 3] $kind $name]
        lmap item [lindex $group 3] {expr {[lindex $item 0] eq "simple" ? [lindex $item 2] : [llength [lindex $item 2 0]]}}
    }
} {{constrained_pin_transition related_pin_transition 3 3} {related_pin_transition 3} {input_transition_time 3}}

# a library of combinational cells gains no template
check "no input templates without a flop" {liberty::input_templates [list [dict create inputs {A {rise_capacitance 1 fall_capacitance 1}}]]} {}

# tables of one index that must not read
fails "one-index table short of a value" {
    liberty::vector_values {group rise_constraint width_3 {{complex index_1 {{1, 2, 3}}} {complex values {{4, 5}}}}}
} "table rise_constraint: 2 values for 3 index_1 values"
fails "one-index table with no index" {
    liberty::vector_values {group rise_constraint width_3 {{complex values {{4, 5}}}}}
} "table rise_constraint: no index_1"
fails "one-index table with a second index" {
    liberty::vector_values {group rise_constraint width_3 {{complex index_1 {{1, 2}}} {complex index_2 {{1, 2}}} {complex values {{4, 5}}}}}
} "table rise_constraint: an index_2 in a table of one index"
fails "table row short on writing" {liberty::vector 0 rise_constraint width_3 {1 2 3} {4 5}} "table rise_constraint: 2 values for 3 index_1 values"

# Verilog: each limit is the first entry where it is greatest over the
# libraries, in either order; here the fast library has the greater setup
# of a falling D and the greater high pulse
set slow [liberty::read [flop_library [file join $scratch slow.lib] slow {43 266 -39 -243 204 609}]]
set fast [liberty::read [flop_library [file join $scratch fast.lib] fast {30 300 -50 -250 250 500}]]
set flop [cells::get zdg_dfc2_1]
foreach order [list [list $slow $fast] [list $fast $slow]] label {{slow first} {fast first}} {
    set model [specify::module zdg_dfc2_1 $flop $order test]
    check "limits, $label" {regexp -all -inline {\$(?:setuphold|width)\([^;]*\);} $model} [list \
        {$setuphold(posedge CLK, posedge D, 43.000, -39.000);} {$setuphold(posedge CLK, negedge D, 300.000, -243.000);} \
        {$width(posedge CLK, 250.000);} {$width(negedge CLK, 609.000);}]
    check "CLK to Q path, $label" {regexp -inline {\(posedge CLK => \(Q \+: D\)\) = \([^;]*\);} $model} \
        {{(posedge CLK => (Q +: D)) = (400.000, 300.000);}}
}
check "Q takes D on the rising edge" {regexp -all -inline {reg IQ;|always @\(posedge CLK\)|IQ <= D;|assign Q = IQ;} $model} \
    {{reg IQ;} {always @(posedge CLK)} {IQ <= D;} {assign Q = IQ;}}
fails "no hold in the library" {
    set broken [flop_library [file join $scratch broken.lib] slow {43 266 -39 -243 204 609}]
    set text [read_text $broken]
    set channel [open $broken w]
    puts $channel [string map {hold_rising hold_falling} $text]
    close $channel
    specify::module zdg_dfc2_1 $flop [list [liberty::read $broken]] test
} "zdg_dfc2_1: no hold_rising of D against CLK in any library"
