namespace eval taps {}

proc taps::whole {name value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$name must be a whole number of sites, not '$value'"
    }
}

# a row must start and end on a tap, so its length is a whole number of pitches plus one
proc taps::sites {count pitch} {
    taps::whole count $count
    taps::whole pitch $pitch
    if {$pitch < 2 || ($count - 1) % $pitch != 0} {
        error "a row of $count sites does not end on a tap at a pitch of $pitch sites"
    }
    set sites {}
    for {set site 0} {$site < $count} {incr site $pitch} {
        lappend sites $site
    }
    return $sites
}

proc taps::fits {widths pitch} {
    taps::whole pitch $pitch
    if {[llength $widths] == 0 || [llength $widths] % 2} {
        error "no cell widths to fit between taps"
    }
    foreach {cell width} $widths {
        taps::whole "the width of $cell" $width
        if {$width > $pitch - 1} {
            error "$cell is $width sites wide and the gap between taps is [expr {$pitch - 1}]"
        }
    }
}
