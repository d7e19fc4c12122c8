source [file join $root benches tie.tcl]

set cases [file join $root tests cases]
set kit [tie::resistances [tie::technology]]

proc tie_ohm {name tie} {
    global cases kit
    set layout [tie::read_layout [file join $cases $name]]
    return [dict get [tie::measure $layout $kit $tie] ohm]
}

# values from the kit's extract section
check "kit p+ tap contact" {dict get $kit psc} 585.0
check "kit n+ tap contact" {dict get $kit nsc} 185.0
check "kit mcon" {dict get $kit mcon} 9.3
check "kit li sheet" {dict get $kit li} 12.8
fails "tech without psc" {tie::resistances [file join $cases tie_tech_missing.tech]} "no typical resistance for psc *"
fails "tech file missing" {tie::resistances [file join $cases tie_missing.tech]} "cannot read tech file *"

# good cell: one contact, li 0.2 um wide, contact 1.0 um above the VGND rail
# centre, one mcon
near "substrate tie" {tie_ohm tie_good.mag vgnd} [expr {585.0 + 12.8 * 1.0 / 0.2 + 9.3}] 1e-9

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

# open ties read the gmin floor, and fail the limit
check "no contact" {tie_ohm tie_no_contact.mag vgnd} 1e18
check "li short of the rail" {tie_ohm tie_short_strap.mag vgnd} 1e18
fails "open tie over the limit" {tie::check tie [tie_ohm tie_no_contact.mag vgnd]} "*over the 1000 ohm limit"
fails "no diffusion" {tie_ohm tie_no_diffusion.mag vgnd} "substrate tie (VGND): no tap diffusion"
fails "n+ tap out of the well" {tie_ohm tie_no_well.mag vpwr} "well tie (VPWR): tap diffusion * outside the nwell"
near "other tie still measured" {tie_ohm tie_no_contact.mag vpwr} [expr {185.0 + 12.8 * (2.38 - 1.565) / 0.17 + 9.3}] 1e-9

# unreadable layouts
fails "garbled rect" {tie::read_layout [file join $cases tie_garbled.mag]} "*tie_garbled.mag:12: bad rect line*"
fails "missing layout" {tie::read_layout [file join $cases tie_missing.mag]} "no layout *"
fails "layout cut short" {tie::read_layout [file join $cases tie_cut_short.mag]} "*no end marker*"

# report: figures for good ties, a fault naming each bad one
proc tie_report {name} {
    global cases
    set channel [file tempfile path]
    set faults [tie::report [file join $cases $name] $channel]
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

# report of a tie over the limit, with the limit set just under the good cell's 658.3 ohm
set saved_limit $tie::limit_ohm
set tie::limit_ohm 658.2
check "report over the limit" {lindex [tie_report tie_good.mag] 1} {{substrate tie (VGND): 658.3 ohm, over the 658 ohm limit}}
set tie::limit_ohm 658.4
check "report just under the limit" {lindex [tie_report tie_good.mag] 1} {}
set tie::limit_ohm $saved_limit
