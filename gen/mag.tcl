namespace eval mag {
    # sky130A lambda in um
    variable lambda 0.01

    # magic saves the transistors of a flattened leaf as nmoslvt, pmos and
    # nmos, so both spellings are listed
    variable layers {
        nfetlvt nmoslvt pfet pmos nfet nmos
        ndiff pdiff ndiffc pdiffc
        psubdiff nsubdiff psubdiffcont nsubdiffcont
        poly polycont locali viali metal1 via1 metal2
        nwell pwell
    }
    variable sections {labels properties end checkpaint}
}

proc mag::integer {word} {
    if {![regexp {^-?[0-9]+$} $word]} {
        error "'$word' is not an integer"
    }
    return [scan $word %d]
}

proc mag::rect {words} {
    if {[llength $words] != 4} {
        error "not four integers"
    }
    set rect {}
    foreach word $words {
        lappend rect [integer $word]
    }
    lassign $rect x0 y0 x1 y1
    if {$x0 >= $x1 || $y0 >= $y1} {
        error "empty rect"
    }
    return $rect
}

# rlabel layer ?s? x0 y0 x1 y1 position text
# flabel layer ?s? x0 y0 x1 y1 position font size rotation dx dy text
proc mag::label {words} {
    variable layers
    set kind [lindex $words 0]
    set layer [lindex $words 1]
    set rest [lrange $words 2 end]
    if {[lindex $rest 0] eq "s"} {
        set rest [lrange $rest 1 end]
    }
    set fields [expr {$kind eq "flabel" ? 10 : 5}]
    if {$layer ni $layers && $layer ne "space"} {
        error "unknown label layer '$layer'"
    }
    if {[llength $rest] <= $fields} {
        error "short label line"
    }
    set box {}
    foreach word [lrange $rest 0 3] {
        lappend box [integer $word]
    }
    lassign $box x0 y0 x1 y1
    if {$x0 > $x1 || $y0 > $y1} {
        error "label box turned inside out"
    }
    return [dict create text [join [lrange $rest $fields end]] layer $layer box $box port {}]
}

proc mag::read {path} {
    variable lambda
    variable layers
    variable sections
    if {![file isfile $path]} {
        error "no layout $path"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    if {[lindex $lines 0] ne "magic"} {
        error "$path:1: not a magic layout"
    }
    set rects [dict create]
    set properties [dict create]
    set labels {}
    set scale {}
    set section ""
    set ended 0
    set number 1
    set last 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set keyword [lindex $words 0]
        set where "$path:$number"
        set last $number
        if {$ended} {
            error "$where: text after the end marker"
        }
        if {$keyword eq "use"} {
            error "$where: layout is not flat"
        }

        # section headers
        if {$keyword eq "<<"} {
            if {![regexp {^<< (\S+) >>$} $line -> section]} {
                error "$where: bad section line: $line"
            }
            if {$section ni $layers && $section ni $sections} {
                error "$where: unknown layer '$section'"
            }
            if {$section eq "end"} {
                set ended 1
            }
            continue
        }

        switch -- $section {
            "" {
                switch -- $keyword {
                    tech {
                        if {$words ne "tech sky130A"} {
                            error "$where: not a sky130A layout: $line"
                        }
                    }
                    magscale {
                        if {$scale ne ""} {
                            error "$where: second magscale line"
                        }
                        if {[llength $words] != 3 || ![regexp {^[1-9][0-9]*$} [lindex $words 1]]
                                || ![regexp {^[1-9][0-9]*$} [lindex $words 2]]} {
                            error "$where: bad magscale line: $line"
                        }
                        set scale [list [scan [lindex $words 1] %d] [scan [lindex $words 2] %d]]
                    }
                    timestamp {
                        if {[llength $words] != 2 || ![regexp {^[0-9]+$} [lindex $words 1]]} {
                            error "$where: bad timestamp line: $line"
                        }
                    }
                    default {
                        error "$where: unexpected line in the header: $line"
                    }
                }
            }
            labels {
                if {$keyword in {rlabel flabel}} {
                    if {[catch {label $words} result]} {
                        error "$where: bad label line, $result: $line"
                    }
                    lappend labels $result
                } elseif {$keyword eq "port" && [llength $labels] > 0} {
                    lset labels end [dict replace [lindex $labels end] port [lrange $words 1 end]]
                } else {
                    error "$where: unexpected line among the labels: $line"
                }
            }
            properties {
                if {$keyword ne "string" || [llength $words] < 2} {
                    error "$where: bad property line: $line"
                }
                dict set properties [lindex $words 1] [join [lrange $words 2 end]]
            }
            default {
                if {$keyword ne "rect"} {
                    error "$where: unexpected line in $section: $line"
                }
                if {[catch {rect [lrange $words 1 end]} result]} {
                    error "$where: bad rect line, $result: $line"
                }
                if {$section ne "checkpaint"} {
                    dict lappend rects $section $result
                }
            }
        }
    }

    if {!$ended} {
        error "$path:$last: no end marker, file cut short"
    }
    if {$scale eq ""} {
        set scale {1 1}
    }
    set unit [expr {$lambda * [lindex $scale 0] / double([lindex $scale 1])}]
    return [dict create path $path unit $unit scale $scale rects $rects \
        properties $properties labels $labels]
}
