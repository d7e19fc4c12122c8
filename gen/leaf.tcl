namespace eval leaf {}

# name, ports and device lines {number words} of a leaf schematic, as written
proc leaf::read {file} {
    if {![file isfile $file]} {
        error "no schematic $file"
    }
    set channel [open $file r]
    set lines [split [::read $channel] \n]
    close $channel

    set name ""
    set ports {}
    set devices {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        if {$first eq ".subckt"} {
            if {$name ne ""} {
                error "$file:$number: a second .subckt"
            }
            if {[llength $words] < 2} {
                error "$file:$number: .subckt without a name"
            }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {$first eq ".ends"} {
            if {!$inside} {
                error "$file:$number: .ends outside a subcircuit"
            }
            set inside 0
            continue
        }
        if {![string match x* $first]} {
            error "$file:$number: unexpected line: $line"
        }
        if {!$inside} {
            error "$file:$number: device outside the subcircuit: $line"
        }
        if {[lsearch -glob $words sky130_fd_pr__*] < 2} {
            error "$file:$number: device without nets or model: $line"
        }
        lappend devices [list $number $words]
    }
    if {$inside} {
        error "$file: no .ends"
    }
    if {$name eq ""} {
        error "$file: no .subckt"
    }
    return [dict create name $name ports $ports devices $devices]
}
