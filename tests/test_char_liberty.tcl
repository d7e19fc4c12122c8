source [file join $root char cells.tcl]
source [file join $root char liberty.tcl]
source [file join $root char specify.tcl]

set cases [file join $root tests cases]
set scratch [file join $root build test_char]
file mkdir $scratch

# a small inverter library; rise and fall delays start at the given values
proc small_library {path corner rise fall} {
    set grid {slews {1 2} loads {0.5 1 2}}
    set table {{1 2 3} {4 5 6}}
    set arc [dict create from A to Y sense negative_unate \
        cell_rise [lreplace $table 0 0 [list $rise 2 3]] cell_fall [lreplace $table 0 0 [list $fall 2 3]] \
        rise_transition $table fall_transition $table rise_power $table fall_power $table]
    set cell [dict create name zdg_inv_1 area 5.474 footprint zdg_inv physical 0 \
        supplies {VGND VNB VPB VPWR} leakage {!A 0.1 A 0.2} \
        inputs {A {rise_capacitance 2 fall_capacitance 2}} outputs {Y {function !A}} timing [list $arc]]
    set condition [dict create name $corner vdd 0.5 temp 27]
    liberty::write $path "written by the unit tests" zipdelaygen__$corner $condition $grid [list $cell]
    return $path
}

# written, then read back
set path [small_library [file join $scratch small.lib] tt 1 1]
set library [liberty::read $path]
set cell [specify::cell_group $library zdg_inv_1]
set pin [lindex [liberty::groups [lindex $cell 3] pin Y] 0]
set timing [lindex [liberty::groups [lindex $pin 3] timing] 0]
set rise [liberty::table_values [lindex [liberty::groups [lindex $timing 3] cell_rise] 0]]
check "index_1 read back" {lindex $rise 0} {1 2}
check "index_2 read back" {lindex $rise 1} {0.5 1 2}
check "values read back" {lindex $rise 2} {{1 2 3} {4 5 6}}
check "cell leakage is the mean of the states" {
    liberty::attribute [lindex $cell 3] cell_leakage_power
} 0.15

# tables that must not be written or read
fails "short row" {liberty::table 0 cell_rise delay_2x3 {1 2} {0.5 1 2} {{1 2 3} {4 5}}} "table cell_rise: a row of 2 values for 3 index_2 values"
fails "missing row" {liberty::table 0 cell_rise delay_2x3 {1 2} {0.5 1 2} {{1 2 3}}} "table cell_rise: 1 rows for 2 index_1 values"
fails "nan in a table" {liberty::table 0 cell_rise delay_2x3 {1 2} {0.5 1 2} {{1 2 3} {4 NaN 6}}} "not a finite number: 'NaN'"
fails "infinity in a table" {liberty::table 0 cell_rise delay_2x3 {1 2} {0.5 1 2} {{1 2 3} {4 Inf 6}}} "not a finite number: 'Inf'"
fails "empty value" {liberty::number ""} "not a finite number: ''"
fails "value missing on reading" {
    set broken [liberty::read [file join $cases char_missing_value.lib]]
    set cell [lindex [liberty::groups [lindex [liberty::groups $broken library] 0 3] cell] 0]
    set timing [lindex [liberty::groups [lindex [liberty::groups [lindex $cell 3] pin] 0 3] timing] 0]
    liberty::table_values [lindex [liberty::groups [lindex $timing 3] cell_rise] 0]
} "table cell_rise: a row of 2 values for 3 index_2 values"

# specify takes the greatest first entry over the libraries, in either order
set slow [liberty::read [small_library [file join $scratch slow.lib] slow 9 3]]
set fast [liberty::read [small_library [file join $scratch fast.lib] fast 5 7]]
check "greatest rise, slow first" {specify::pick [list $slow $fast] zdg_inv_1 Y A cell_rise} 9
check "greatest rise, slow last" {specify::pick [list $fast $slow] zdg_inv_1 Y A cell_rise} 9
check "greatest fall, slow first" {specify::pick [list $slow $fast] zdg_inv_1 Y A cell_fall} 7
check "greatest fall, slow last" {specify::pick [list $fast $slow] zdg_inv_1 Y A cell_fall} 7
check "specify line" {
    regexp -inline {\(A -=> Y\) = \([^)]*\);} [specify::module zdg_inv_1 [cells::get zdg_inv_1] [list $fast $slow] test]
} {{(A -=> Y) = (9.000, 7.000);}}
fails "arc in no library" {specify::pick [list $fast] zdg_inv_1 Y B cell_rise} "zdg_inv_1 B to Y: no combinational arc in any library"

# a table that starts at first
proc rows {first} {
    return [list [list $first 2 3] {4 5 6}]
}

# a three-state cell and a cell with a bus, two slews by three loads
proc new_cells {path {off {rise_capacitance 1.8 fall_capacitance 1.9}}} {
    set grid {slews {1 2} loads {0.5 1 2}}
    set common {supplies {VGND VNB VPB VPWR} physical 0}
    set data [dict create from A to Y sense negative_unate type combinational \
        cell_rise [rows 10] rise_transition [rows 1] cell_fall [rows 11] fall_transition [rows 1] \
        rise_power [rows 1] fall_power [rows 1]]
    set enable [dict create from CLK to Y sense positive_unate type three_state_enable \
        cell_rise [rows 20] rise_transition [rows 1] cell_fall [rows 21] fall_transition [rows 1]]
    set disable [dict create from CLK to Y sense negative_unate type three_state_disable \
        cell_rise [rows 30] cell_fall [rows 31]]
    set clkinv [dict merge $common [dict create name zdg_clkinv_1 area 14.232 footprint zdg_clkinv \
        leakage {!A&!CLK 0.1 !A&CLK 0.2 A&!CLK 0.3 A&CLK 0.4} \
        inputs {A {rise_capacitance 2 fall_capacitance 2} CLK {rise_capacitance 3 fall_capacitance 3}} \
        outputs [list Y [dict merge {function !A three_state !CLK} $off]] timing [list $data $enable $disable]]]
    set slow [dict merge $data [dict create cell_rise [rows 40] cell_fall [rows 41]]]
    set fast [dict merge $data [dict create when E\[0\] cell_rise [rows 50] cell_fall [rows 51]]]
    set dcdly [dict merge $common [dict create name zdg_dcdly_1 area 19.706 footprint zdg_dcdly \
        leakage {!A&!E[0] 0.1 !A&E[0] 0.2 A&!E[0] 0.3 A&E[0] 0.4} \
        inputs {A {rise_capacitance 5 fall_capacitance 5} E[0] {rise_capacitance 3.5 fall_capacitance 3.6}} \
        outputs {Y {function !A}} \
        timing [list [dict remove $slow rise_power fall_power] [dict merge $slow [dict create when !E\[0\]]] $fast]]]
    set condition [dict create name tt vdd 0.5 temp 27]
    liberty::write $path "written by the unit tests" zipdelaygen__tt $condition $grid [list $clkinv $dcdly]
    return $path
}

set library [liberty::read [new_cells [file join $scratch new.lib]]]
set top [lindex [liberty::groups $library library] 0]
set type [lindex [liberty::groups [lindex $top 3] type bus_0_0] 0]
check "bus type of one bit" {lmap name {bit_width bit_from bit_to} {liberty::attribute [lindex $type 3] $name}} {1 0 0}
set cell [specify::cell_group $library zdg_dcdly_1]
set bus [lindex [liberty::groups [lindex $cell 3] bus E] 0]
check "bus E of type bus_0_0" {liberty::attribute [lindex $bus 3] bus_type} bus_0_0
set bit [lindex [liberty::groups [lindex $bus 3] pin] 0]
check "bit E\[0\] inside the bus" {lindex $bit 2 0} {E[0]}
check "bit capacitance" {liberty::attribute [lindex $bit 3] fall_capacitance} 3.6
set timings [liberty::groups [lindex [liberty::groups [lindex $cell 3] pin Y] 0 3] timing]
check "default arc first, then the states" {
    lmap timing $timings {expr {[catch {liberty::attribute [lindex $timing 3] when} when] ? "default" : $when}}
} {default {!E[0]} {E[0]}}
check "energy with a when only" {
    lmap power [liberty::groups [lindex [liberty::groups [lindex $cell 3] pin Y] 0 3] internal_power] {
        liberty::attribute [lindex $power 3] when
    }
} {{!E[0]} {E[0]}}

set cell [specify::cell_group $library zdg_clkinv_1]
set pin [lindex [liberty::groups [lindex $cell 3] pin Y] 0]
check "three_state of Y" {liberty::attribute [lindex $pin 3] three_state} (!CLK)
check "Y capacitance with the driver off" {
    lmap name {rise_capacitance fall_capacitance} {liberty::attribute [lindex $pin 3] $name}
} {1.8 1.9}
set disable [lindex [liberty::groups [lindex $pin 3] timing] 2]
check "disable transitions are scalar zeros" {
    lmap name {rise_transition fall_transition} {lindex [liberty::groups [lindex $disable 3] $name] 0 2}
} {scalar scalar}
check "disable delays" {lindex [liberty::table_values [lindex [liberty::groups [lindex $disable 3] cell_fall] 0]] 2 0 0} 31

set broken [file join $scratch broken.lib]
file delete $broken
fails "three-state output without its capacitance off" {new_cells $broken {rise_capacitance 1.8}} \
    "zdg_clkinv_1: the three-state output Y has no fall_capacitance with its driver off"
check "nothing written" {file exists $broken} 0

# Verilog of the new cells: six delays for the enable pin, from the enable
# (rise 20, fall 21) and disable (0 to z 30, 1 to z 31) tables
set text [specify::module zdg_clkinv_1 [cells::get zdg_clkinv_1] [list $library] test]
check "output floats with CLK low" {regexp -inline {assign Y = [^;]*;} $text} {{assign Y = (~CLK) ? 1'bz : ~A;}}
check "enable and disable delays" {regexp -inline {\(CLK => Y\) = \([^)]*\);} $text} \
    {{(CLK => Y) = (20.000, 21.000, 30.000, 20.000, 31.000, 21.000);}}
set text [specify::module zdg_dcdly_1 [cells::get zdg_dcdly_1] [list $library] test]
check "one-bit bus" {lrange [regexp -all -inline {input [^;]*;} $text] 0 1} {{input A;} {input [0:0] E;}}
check "bus once in the port list" {regexp -inline {module zdg_dcdly_1 \(\s*A,\s*E,\s*Y} $text} {{module zdg_dcdly_1 (
    A,
    E,
    Y}}
check "data delay from the arc without a when" {regexp -inline {\(A -=> Y\) = \([^)]*\);} $text} {{(A -=> Y) = (40.000, 41.000);}}
