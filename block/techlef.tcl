# run as: tclsh block/techlef.tcl KIT.tlef SITE.lef OUT.tlef

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc site_block {text} {
    if {![regexp {(?w)^SITE\s+(\S+)\s*$.*?^END\s+\1\s*$} $text block name]} {
        error "no SITE ... END block in the site LEF"
    }
    return [list $name $block]
}

proc add_site {tech site} {
    lassign [site_block $site] name block
    if {[regexp -line "^SITE\\s+$name\\s*\$" $tech]} {
        error "the technology LEF already has SITE $name"
    }
    set end [string last "END LIBRARY" $tech]
    if {$end < 0} {
        error "the technology LEF has no END LIBRARY"
    }
    return "[string range $tech 0 $end-1]$block\n\n[string range $tech $end end]"
}

if {[info exists argv0] && [file tail $argv0] eq "techlef.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh block/techlef.tcl KIT.tlef SITE.lef OUT.tlef"
        exit 2
    }
    lassign $argv kit site out
    set text [add_site [read_text $kit] [read_text $site]]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel "# written by block/techlef.tcl from [file tail $kit] and [file tail $site]\n$text"
    close $channel
}
