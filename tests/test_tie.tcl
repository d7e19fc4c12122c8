source [file join $root benches tie.tcl]

set cases [file join $root tests cases]
set kit [tie::resistances [tie::technology] typ typ]
set kit_high [tie::resistances [tie::technology] high high]

proc tie_ohm {name tie {resistances ""}} {
    global cases kit
    if {$resistances eq ""} {
        set resistances $kit
    }
    set layout [tie::read_layout [file join $cases $name]]
    return [dict get [tie::measure $layout $resistances $tie] ohm]
}

# values from the kit's extract section, typical
check "kit p+ tap contact" {dict get $kit psc} 585.0
check "kit n+ tap contact" {dict get $kit nsc} 185.0
check "kit mcon" {dict get $kit mcon} 9.3
check "kit li sheet" {dict get $kit li} 12.8

# high resistance, hrhc and hrlc share one block
check "kit high p+ tap contact" {dict get $kit_high psc} 840.0
check "kit high n+ tap contact" {dict get $kit_high nsc} 280.0
check "kit high mcon" {dict get $kit_high mcon} 23.0
check "kit high li sheet" {dict get $kit_high li} 17.0
check "kit high res, low cap" {tie::resistances [tie::technology] high low} $kit_high

# low resistance, lrhc and lrlc
check "kit low res" {
    lsort -stride 2 [tie::resistances [tie::technology] low low]
} {li 10.5 mcon 1.6 nsc 95.0 psc 345.0}
check "kit low res, high cap" {
    lsort -stride 2 [tie::resistances [tie::technology] low high]
} {li 10.5 mcon 1.6 nsc 95.0 psc 345.0}

# corners the kit has no variant for
fails "typical res with high cap" {tie::resistances [tie::technology] typ high} "no extract variant for res 'typ' and cap 'high'"
fails "high res with typical cap" {tie::resistances [tie::technology] high typ} "no extract variant for res 'high' and cap 'typ'"
fails "unknown corner name" {tie::resistances [tie::technology] slow slow} "no extract variant for res 'slow' and cap 'slow'"
fails "res and cap empty" {tie::resistances [tie::technology] "" ""} "no extract variant for res '' and cap ''"
fails "res and cap not given" {tie::resistances [tie::technology]} "wrong # args*"

fails "tech without typical psc" {
    tie::resistances [file join $cases tie_tech_missing.tech] typ typ
} "no resistance for psc in extract variant () of *"
fails "tech without high nsc" {
    tie::resistances [file join $cases tie_tech_missing.tech] high high
} "no resistance for nsc in extract variant (hrhc) of *"
fails "tech file missing" {tie::resistances [file join $cases tie_missing.tech] typ typ} "cannot read tech file *"

# good cell: one contact, li 0.2 um wide, contact 1.0 um above the VGND rail
# centre, one mcon
near "substrate tie" {tie_ohm tie_good.mag vgnd} [expr {585.0 + 12.8 * 1.0 / 0.2 + 9.3}] 1e-9
near "substrate tie, high res" {tie_ohm tie_good.mag vgnd $kit_high} [expr {840.0 + 17.0 * 5 + 23.0}] 1e-9
near "substrate tie, high over typical" {
    expr {[tie_ohm tie_good.mag vgnd $kit_high] / [tie_ohm tie_good.mag vgnd]}
} [expr {948.0 / 658.3}] 1e-9

# n+ contact centre at 1.565 um, VPWR rail centre at 2.38 um, strap 0.17 um
near "well tie" {tie_ohm tie_good.mag vpwr} [expr {185.0 + 12.8 * (2.38 - 1.565) / 0.17 + 9.3}] 1e-9

# two contacts 0.17 um either side of a point 0.5 um above the rail centre
near "two contacts" {tie_ohm tie_two_contacts.mag vgnd} [expr {585.0 / 2 + 12.8 * 0.5 / 0.2 + 9.3}] 1e-9
check "two contacts counted" {
    dict get [tie::measure [tie::read_layout [file join $cases tie_two_contacts.mag]] $kit vgnd] contacts
} 2

# limit, with the contact 6.34 um and 6.335 um from the rail centre
near "just over the limit" {tie_ohm tie_over_limit.mag vgnd} [expr {585.0 + 12.8 * 6.34 / 0.2 + 9.3}] 1e-9
fails "over the limit fails" {tie::check tie [tie_ohm tie_over_limit.mag vgnd]} "*over the 1000 ohm limit"
near "just under the limit" {tie::check tie [tie_ohm tie_under_limit.mag vgnd]} [expr {585.0 + 12.8 * 6.335 / 0.2 + 9.3}] 1e-9

# open ties read the sentinel, and fail the limit
check "no contact reads the sentinel" {tie_ohm tie_no_contact.mag vgnd} 1e18
check "li short of the rail reads the sentinel" {tie_ohm tie_short_strap.mag vgnd} 1e18
fails "open tie over the limit" {tie::check tie [tie_ohm tie_no_contact.mag vgnd]} "*over the 1000 ohm limit"
fails "no diffusion" {tie_ohm tie_no_diffusion.mag vgnd} "substrate tie (VGND): no tap diffusion"
fails "n+ tap out of the well" {tie_ohm tie_no_well.mag vpwr} "well tie (VPWR): tap diffusion * outside the nwell"
near "other tie still measured" {tie_ohm tie_no_contact.mag vpwr} [expr {185.0 + 12.8 * (2.38 - 1.565) / 0.17 + 9.3}] 1e-9

# unreadable layouts
fails "garbled rect" {tie::read_layout [file join $cases tie_garbled.mag]} "*tie_garbled.mag:12: bad rect line*"
fails "missing layout" {tie::read_layout [file join $cases tie_missing.mag]} "no layout *"
fails "layout cut short" {tie::read_layout [file join $cases tie_cut_short.mag]} "*no end marker*"
fails "no cell box" {tie::read_layout [file join $cases tie_no_bbox.mag]} "*tie_no_bbox.mag: no FIXED_BBOX property"
fails "cell box of three values" {tie::read_layout [file join $cases tie_short_bbox.mag]} "*tie_short_bbox.mag: bad FIXED_BBOX '0 0 92'*"
check "cell box" {dict get [tie::read_layout [file join $cases tie_good.mag]] bbox} {0 0 92 476}

# report: figures for good ties, a fault naming each bad one
proc tie_report {name {res typ} {cap typ}} {
    global cases
    set channel [file tempfile path]
    set faults [tie::report [file join $cases $name] $res $cap $channel]
    seek $channel 0
    set printed [read $channel]
    close $channel
    file delete $path
    return [list [split [string trim $printed] \n] $faults]
}

check "report of a good cell" {tie_report tie_good.mag} {{{tie_vgnd_ohm = 658.3} {tie_vpwr_ohm = 255.665}} {}}
check "report without a contact" {tie_report tie_no_contact.mag} {{{tie_vgnd_ohm = 1e+18} {tie_vpwr_ohm = 255.665}} {{substrate tie (VGND): open, no contact}}}
fails "report of a cell without a well tap" {tie_report tie_over_limit.mag} "well tie (VPWR): no tap diffusion"
fails "report of a missing layout" {tie_report tie_missing.mag} "no layout *tie_missing.mag"
check "report at high res and cap" {tie_report tie_good.mag high high} {{{tie_vgnd_ohm = 948} {tie_vpwr_ohm = 384.5}} {}}
fails "report at a corner without a variant" {tie_report tie_good.mag typ low} "no extract variant for res 'typ' and cap 'low'"
fails "report without res and cap" {tie::report [file join $cases tie_good.mag]} "wrong # args*"

# report of a tie over the limit, with the limit set just under the good cell's 658.3 ohm
set saved_limit $tie::limit_ohm
set tie::limit_ohm 658.2
check "report over the limit" {lindex [tie_report tie_good.mag] 1} {{substrate tie (VGND): 658.3 ohm, over the 658 ohm limit}}
set tie::limit_ohm 658.4
check "report just under the limit" {lindex [tie_report tie_good.mag] 1} {}
set tie::limit_ohm $saved_limit

# the script takes res and cap from the environment
proc tie_script {res cap} {
    global root cases
    set variables [dict create SIGNOFF_RES $res SIGNOFF_CAP $cap]
    foreach {name value} $variables {
        if {$value eq "-"} {
            dict unset variables $name
        }
    }
    lassign [bench_child $variables tclsh [file join $root benches tie.tcl] [file join $cases tie_good.mag]] status output
    return [list [expr {$status != 0}] [lindex [split $output \n] 0]]
}

check "script at typical" {tie_script typ typ} {0 {tie_vgnd_ohm = 658.3}}
check "script at high" {tie_script high high} {0 {tie_vgnd_ohm = 948}}
check "script without res" {tie_script - typ} {1 {tie: SIGNOFF_RES is not set}}
check "script without cap" {tie_script typ -} {1 {tie: SIGNOFF_CAP is not set}}
check "script at a bad pair" {tie_script typ high} {1 {tie: no extract variant for res 'typ' and cap 'high'}}
