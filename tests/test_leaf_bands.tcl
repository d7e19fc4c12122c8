source [file join $root gen bands.tcl]

set cases [file join $root tests cases]

proc bands_case {name} {
    global cases
    return [bands::check [file join $cases $name]]
}

# exit status of the band script run on the given files
proc bands_script {args} {
    global root
    return [lindex [child tclsh [file join $root gen bands.tcl] {*}$args] 0]
}

# the drawn leaves
set leaves [lsort [glob -nocomplain -directory [file join $root leaf] *.mag]]
check "leaves found" {expr {[llength $leaves] > 0}} 1
foreach leaf $leaves {
    check "leaf [file tail $leaf] keeps its bands" {bands::check $leaf} {}
}

# one grid step past each band edge
check "ndiff 5 nm under the lower band" {llength [bands_case bands_ndiff_low.mag]} 1
check "p+ tap 5 nm under the lower band" {llength [bands_case bands_psubdiff_low.mag]} 1
check "p+ tap contact 5 nm over the lower band" {llength [bands_case bands_psubdiffcont_high.mag]} 1
check "n+ tap contact 5 nm under the upper band" {llength [bands_case bands_nsubdiffcont_low.mag]} 1
check "n+ tap 5 nm over the upper band" {llength [bands_case bands_nsubdiff_high.mag]} 1
check "pdiff 5 nm over the upper band" {llength [bands_case bands_pdiff_high.mag]} 1
check "poly contact 5 nm under the gate band" {llength [bands_case bands_polycont_low.mag]} 1
check "poly contact 5 nm over the gate band" {llength [bands_case bands_polycont_high.mag]} 1
check "fault names layer and box" {bands_case bands_nsubdiff_high.mag} \
    {{bands_nsubdiff_high.mag: nsubdiff 0.135 1.360 0.325 1.915 leaves its band}}

# on each band edge
foreach edge {lower_bottom lower_top upper_bottom upper_top gate_bottom gate_top} {
    check "on the $edge edge" {bands_case bands_${edge}_edge.mag} {}
}

# scale; without a magscale line one unit is 0.01 um
check "no magscale, unit" {dict get [mag::read [file join $cases bands_no_magscale.mag]] unit} 0.01
near "no magscale, top of ndiff" {
    lindex [dict get [bands::boxes [file join $cases bands_no_magscale.mag]] ndiff] 0 3
} 0.76 1e-9
check "no magscale keeps its band" {bands_case bands_no_magscale.mag} {}
check "magscale 1 2, unit" {dict get [mag::read [file join $cases bands_ndiff_low.mag]] unit} 0.005

# what the reader returns
set layout [mag::read [file join $cases bands_labels.mag]]
check "rects in internal units" {dict get $layout rects psubdiff} {{27 63 65 145}}
check "checkpaint is no layer" {dict exists $layout rects checkpaint} 0
check "layers read" {lsort [dict keys [dict get $layout rects]]} {metal1 nwell psubdiff}
check "property" {dict get $layout properties LEFclass} {CORE WELLTAP}
check "empty property" {dict get $layout properties MASKHINTS_NSDM} {}
check "labels" {
    lmap label [dict get $layout labels] {dict get $label text}
} {VGND VPB}
check "label box and port" {
    dict get [lindex [dict get $layout labels] 0] box
} {0 -48 92 48}
check "port of a label" {dict get [lindex [dict get $layout labels] 0] port} {1 nsew ground bidirectional}

# broken inputs
fails "garbled rect" {bands_case bands_garbled.mag} "*bands_garbled.mag:6: bad rect line, not four integers*"
fails "empty rect" {bands_case bands_empty_rect.mag} "*bands_empty_rect.mag:6: bad rect line, empty rect*"
fails "fractional rect" {bands_case bands_fraction.mag} "*bands_fraction.mag:6: bad rect line, '63.5' is not an integer*"
fails "bad section line" {bands_case bands_bad_section.mag} "*bands_bad_section.mag:5: bad section line*"
fails "no end marker" {bands_case bands_cut_short.mag} "*bands_cut_short.mag:6: no end marker, file cut short"
fails "text after the end marker" {bands_case bands_after_end.mag} "*bands_after_end.mag:8: text after the end marker"
fails "use line" {bands_case bands_use.mag} "*bands_use.mag:7: layout is not flat"
fails "unknown layer" {bands_case bands_unknown_layer.mag} "*bands_unknown_layer.mag:5: unknown layer 'ndif'"
fails "unknown label layer" {bands_case bands_label_layer.mag} "*bands_label_layer.mag:8: bad label line, unknown label layer*"
fails "label without text" {bands_case bands_short_label.mag} "*bands_short_label.mag:8: bad label line, short label line*"
fails "label box inside out" {bands_case bands_label_box.mag} "*bands_label_box.mag:8: bad label line, label box turned inside out*"
fails "property not a string" {bands_case bands_bad_property.mag} "*bands_bad_property.mag:8: bad property line*"
fails "port without a label" {bands_case bands_stray_port.mag} "*bands_stray_port.mag:8: unexpected line among the labels*"
fails "no magic first line" {bands_case bands_no_magic.mag} "*bands_no_magic.mag:1: not a magic layout"
fails "zero magscale" {bands_case bands_bad_magscale.mag} "*bands_bad_magscale.mag:3: bad magscale line*"
fails "second magscale" {bands_case bands_second_magscale.mag} "*bands_second_magscale.mag:4: second magscale line"
fails "bad timestamp" {bands_case bands_bad_timestamp.mag} "*bands_bad_timestamp.mag:4: bad timestamp line*"
fails "rect before any layer" {bands_case bands_rect_in_header.mag} "*bands_rect_in_header.mag:5: unexpected line in the header*"
fails "other technology" {bands_case bands_other_tech.mag} "*bands_other_tech.mag:2: not a sky130A layout*"
fails "missing leaf" {bands_case no_such_leaf.mag} "no layout *no_such_leaf.mag"

# the script
check "script on every leaf" {bands_script {*}$leaves} 0
check "script without files" {bands_script} 1
check "script on a missing file" {bands_script {*}$leaves [file join $cases no_such_leaf.mag]} 1
check "script on a garbled file" {bands_script [file join $cases bands_garbled.mag]} 1
check "script on a band fault" {bands_script [file join $cases bands_polycont_high.mag]} 1
