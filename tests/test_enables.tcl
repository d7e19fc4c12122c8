source [file join $root gen enables.tcl]

proc cases {name} {
    return [file join $::root tests cases $name]
}

# contact counts
foreach {file count} {
    enables_one.mag 1
    enables_two.mag 2
    enables_none.mag 0
    enables_other_net.mag 1
    enables_corner.mag 1
    enables_metal.mag 2
    enables_split_contact.mag 1
    enables_met2.mag 2
} {
    check "contacts of $file" {
        enables::contacts [trace::net [mag::read [cases $file]] {E[0]}]
    } $count
}

# verdicts
check "one contact passes" {enables::check [cases enables_one.mag] {E[0]}} {}
check "two contacts fail" {enables::check [cases enables_two.mag] {E[0]}} \
    {{enables_two.mag: E[0] enters at 2 poly contacts, exactly one is required}}
check "no contact fails" {enables::check [cases enables_none.mag] {E[0]}} \
    {{enables_none.mag: E[0] enters at 0 poly contacts, exactly one is required}}
check "second contact through met1 fails" {llength [enables::check [cases enables_metal.mag] {E[0]}]} 1
check "second contact through met2 fails" {enables::check [cases enables_met2.mag] {E[0]}} \
    {{enables_met2.mag: E[0] enters at 2 poly contacts, exactly one is required}}

# inputs that cannot be judged
fails "missing label" {enables::check [cases enables_one.mag] {E[1]}} {*no label E\[1\]}
fails "label on no paint" {enables::check [cases enables_stray_label.mag] {E[0]}} "*lies on no locali"
fails "missing layout" {enables::check [cases enables_absent.mag] {E[0]}} "no layout*"
fails "garbled layout" {enables::check [cases bands_garbled.mag] {E[0]}} "*bands_garbled.mag:*"
fails "layer not modelled" {
    set layout [mag::read [cases enables_one.mag]]
    dict set layout rects metal3 {{0 0 100 100}}
    trace::net $layout {E[0]}
} "*layer metal3 is not modelled*"

# every layer that a layout may hold is traced
check "every layer in a plane" {
    set modelled [concat {*}[dict values $trace::planes]]
    lmap layer $mag::layers {if {$layer in $modelled} continue; set layer}
} {}

# touch
check "shared edge" {trace::touch {0 0 10 10} {10 0 20 10}} 1
check "shared edge, other order" {trace::touch {10 0 20 10} {0 0 10 10}} 1
check "corner only" {trace::touch {0 0 10 10} {10 10 20 20}} 0
check "corner only, other order" {trace::touch {10 10 20 20} {0 0 10 10}} 0
check "one unit apart" {trace::touch {0 0 10 10} {11 0 20 10}} 0
check "overlap" {trace::touch {0 0 10 10} {5 5 20 20}} 1

# command line
lassign [child tclsh [file join $root gen enables.tcl]] code output
check "no cells is a usage error" {list $code [string match usage:* $output]} {1 1}
lassign [child tclsh [file join $root gen enables.tcl] nocell_1] code output
check "unknown cell fails" {list $code $output} {1 {enables: no recipe for nocell_1}}
lassign [child tclsh [file join $root gen enables.tcl] zdg_inv_1] code output
check "cells without an enable fail" {list $code $output} {1 {enables: none of the cells given has an enable}}
