namespace eval trace {
    # paint that conducts in each plane, as the connect section of the sky130A
    # tech joins it. A contact sits in every plane that it joins, a gate only
    # in poly, and a tap joins the diffusion of its own type where they butt.
    variable planes {
        poly {poly polycont nfetlvt nmoslvt pfet pmos nfet nmos}
        local {locali polycont ndiffc pdiffc psubdiffcont nsubdiffcont viali}
        metal1 {metal1 viali via1}
        metal2 {metal2 via1}
        ndiffusion {ndiff ndiffc nsubdiff nsubdiffcont}
        pdiffusion {pdiff pdiffc psubdiff psubdiffcont}
        nwell {nwell nsubdiff nsubdiffcont}
        pwell {pwell psubdiff psubdiffcont}
    }
}

# a corner alone does not connect
proc trace::touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set dy [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {$dx >= 0 && $dy >= 0 && ($dx > 0 || $dy > 0)}]
}

proc trace::touches_any {rect others} {
    foreach other $others {
        if {[touch $rect $other]} {
            return 1
        }
    }
    return 0
}

proc trace::shared_plane {first second} {
    variable planes
    foreach {plane layers} $planes {
        if {$first in $layers && $second in $layers} {
            return 1
        }
    }
    return 0
}

# shapes are {layer rect}
proc trace::connected {a b} {
    lassign $a first_layer first_rect
    lassign $b second_layer second_rect
    return [expr {[touch $first_rect $second_rect] && [shared_plane $first_layer $second_layer]}]
}

# returns the grown group and the items that it did not reach
proc trace::grow {group left joins} {
    set queue $group
    while {[llength $queue] > 0} {
        set queue [lassign $queue current]
        set remaining {}
        foreach item $left {
            if {[{*}$joins $current $item]} {
                lappend group $item
                lappend queue $item
            } else {
                lappend remaining $item
            }
        }
        set left $remaining
    }
    return [list $group $left]
}

proc trace::components {rects} {
    set groups {}
    while {[llength $rects] > 0} {
        set rects [lassign $rects first]
        lassign [grow [list $first] $rects trace::touch] group rects
        lappend groups $group
    }
    return $groups
}

# refuse paint that no plane holds, since a net would end there silently
proc trace::shapes {layout} {
    variable planes
    set modelled [concat {*}[dict values $planes]]
    set shapes {}
    dict for {layer rects} [dict get $layout rects] {
        if {$layer ni $modelled} {
            error "[dict get $layout path]: layer $layer is not modelled by the tracer"
        }
        foreach rect $rects {
            lappend shapes [list $layer $rect]
        }
    }
    return $shapes
}

# every shape of the net that holds the label
proc trace::net {layout label} {
    set shapes [shapes $layout]
    set path [dict get $layout path]

    # seeds
    set seeds {}
    foreach entry [dict get $layout labels] {
        if {[dict get $entry text] ne $label} {
            continue
        }
        set layer [dict get $entry layer]
        lassign [dict get $entry box] x0 y0 x1 y1
        set found 0
        foreach shape $shapes {
            lassign $shape shape_layer rect
            lassign $rect rx0 ry0 rx1 ry1
            if {$shape_layer eq $layer && $rx0 <= $x1 && $ry0 <= $y1 && $rx1 >= $x0 && $ry1 >= $y0} {
                lappend seeds $shape
                set found 1
            }
        }
        if {!$found} {
            error "$path: label $label lies on no $layer"
        }
    }
    if {[llength $seeds] == 0} {
        error "$path: no label $label"
    }

    # flood
    set seeds [lsort -unique $seeds]
    set left {}
    foreach shape $shapes {
        if {$shape ni $seeds} {
            lappend left $shape
        }
    }
    return [lindex [grow $seeds $left trace::connected] 0]
}
