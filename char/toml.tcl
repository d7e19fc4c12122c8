namespace eval toml {}

# reads only tables, arrays of tables, strings, numbers, booleans, arrays
# and inline tables
proc toml::read {path} {
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set data [dict create]
    set where {}
    set pending ""
    set number 0
    foreach line $lines {
        incr number
        if {$pending ne ""} {
            append pending " " [toml::strip $line]
            if {![toml::balanced $pending]} {
                continue
            }
            set line $pending
            set pending ""
        } else {
            set line [toml::strip $line]
        }
        if {$line eq ""} {
            continue
        }

        if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]$} $line -> name]} {
            set list [expr {[dict exists $data $name] ? [dict get $data $name] : {}}]
            lappend list [dict create]
            dict set data $name $list
            set where [list $name [expr {[llength $list] - 1}]]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_-]+)\s*\]$} $line -> name]} {
            if {[dict exists $data $name]} {
                error "$path:$number: table $name defined twice"
            }
            dict set data $name [dict create]
            set where [list $name]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key text]} {
            error "$path:$number: cannot parse: $line"
        }
        if {![toml::balanced $text]} {
            set pending $line
            continue
        }
        if {[catch {toml::value $text} result] || [string trim [lindex $result 1]] ne ""} {
            error "$path:$number: cannot parse value of $key: $text"
        }
        set value [lindex $result 0]

        switch [llength $where] {
            0 {
                dict set data $key $value
            }
            1 {
                dict set data {*}$where $key $value
            }
            2 {
                lassign $where name index
                set list [dict get $data $name]
                set table [lindex $list $index]
                dict set table $key $value
                lset list $index $table
                dict set data $name $list
            }
        }
    }
    if {$pending ne ""} {
        error "$path: unclosed array or table at the end"
    }
    return $data
}

proc toml::get {data args} {
    if {![dict exists $data {*}$args]} {
        error "missing key [join $args .]"
    }
    return [dict get $data {*}$args]
}

proc toml::strip {line} {
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set c [string index $line $i]
        if {$quoted && $c eq "\\"} {
            incr i
        } elseif {$c eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $c eq "#"} {
            return [string trim [string range $line 0 $i-1]]
        }
    }
    return [string trim $line]
}

proc toml::balanced {text} {
    set depth 0
    set quoted 0
    set length [string length $text]
    for {set i 0} {$i < $length} {incr i} {
        set c [string index $text $i]
        if {$quoted} {
            if {$c eq "\\"} {
                incr i
            } elseif {$c eq "\""} {
                set quoted 0
            }
        } elseif {$c eq "\""} {
            set quoted 1
        } elseif {$c in {[ \{}} {
            incr depth
        } elseif {$c in {] \}}} {
            incr depth -1
        }
    }
    return [expr {$depth <= 0 && !$quoted}]
}

# first value and the rest
proc toml::value {text} {
    set text [string trimleft $text]
    set first [string index $text 0]

    if {$first eq "\""} {
        if {![regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> body rest]} {
            error "unclosed string"
        }
        return [list [subst -nocommands -novariables $body] $rest]
    }

    if {$first eq "\["} {
        set items {}
        set text [string trimleft [string range $text 1 end]]
        while {[string index $text 0] ne "\]"} {
            lassign [toml::value $text] item text
            lappend items $item
            set text [string trimleft $text]
            if {[string index $text 0] eq ","} {
                set text [string trimleft [string range $text 1 end]]
            } elseif {[string index $text 0] ne "\]"} {
                error "bad array"
            }
        }
        return [list $items [string range $text 1 end]]
    }

    if {$first eq "\{"} {
        set table [dict create]
        set text [string trimleft [string range $text 1 end]]
        while {[string index $text 0] ne "\}"} {
            if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $text -> key text]} {
                error "bad inline table"
            }
            lassign [toml::value $text] item text
            dict set table $key $item
            set text [string trimleft $text]
            if {[string index $text 0] eq ","} {
                set text [string trimleft [string range $text 1 end]]
            } elseif {[string index $text 0] ne "\}"} {
                error "bad inline table"
            }
        }
        return [list $table [string range $text 1 end]]
    }

    if {[regexp {^(true|false)\M(.*)$} $text -> word rest]} {
        return [list [expr {$word eq "true"}] $rest]
    }
    if {[regexp {^([+-]?[0-9][0-9_]*(?:\.[0-9_]+)?(?:[eE][+-]?[0-9]+)?)(.*)$} $text -> number rest]} {
        return [list [string map {_ ""} [string trimleft $number +]] $rest]
    }
    error "unknown value"
}
