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
fails "arc in no library" {specify::pick [list $fast] zdg_inv_1 Y B cell_rise} "zdg_inv_1 B to Y: in no library"
