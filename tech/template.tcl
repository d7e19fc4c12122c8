namespace eval template {
    # magic internal units are 0.005 um
    variable grid 0.005

    # row and site
    variable site unitzdg
    variable row_height 2.38
    variable site_width 0.46
    variable track_pitch 0.34

    # supply rails, centred on the row edges
    variable rail_width 0.48
    variable li_rail_width 0.17
    variable mcon_size 0.17

    # pin grid on li1
    variable pin_x0 0.23
    variable pin_y0 0.17
    variable pin_dx 0.46
    variable pin_dy 0.34

    # device bands, diffusion and its contacts must stay inside
    variable lower_band {0.315 0.765}
    variable upper_band {1.36 1.91}

    # poly contacts between the bands (licon.14 below, licon.9 above)
    variable gate_band {0.955 1.125}

    # wells; nwell reaches past the top edge so that flipped rows merge
    variable nwell_y {1.18 2.57}
    variable well_overhang 0.19

    # implant bands; select implants keep 0.19 from the row edges, so that
    # flipped rows sit 0.38 apart whatever cells meet at a corner, and every
    # cell carries lvtn so that it merges along and across rows
    variable select_margin 0.19
    variable select_split 1.235
    variable tap_select_split 0.855
    variable lvtn_y {0.0 0.95}
}

proc template::units {um} {
    variable grid
    return [expr {int(round($um / $grid))}]
}

proc template::width {sites} {
    variable site_width
    return [expr {$sites * $site_width}]
}

# bands of one cell as {layer x0 y0 x1 y1} in um; kind is logic, tap or fill
proc template::bands {kind width} {
    variable row_height
    variable select_margin
    variable select_split
    variable tap_select_split
    variable lvtn_y
    variable nwell_y
    variable well_overhang

    set bands {}
    lappend bands [list nwell [expr {-$well_overhang}] [lindex $nwell_y 0] \
        [expr {$width + $well_overhang}] [lindex $nwell_y 1]]
    lappend bands [list pwell 0 0 $width [lindex $nwell_y 0]]
    lappend bands [list LVTN 0 [lindex $lvtn_y 0] $width [lindex $lvtn_y 1]]
    set bottom $select_margin
    set top [expr {$row_height - $select_margin}]
    switch -- $kind {
        logic - fill {
            lappend bands [list NSDM 0 $bottom $width $select_split]
            lappend bands [list PSDM 0 $select_split $width $top]
        }
        tap {
            lappend bands [list PSDM 0 $bottom $width $tap_select_split]
            lappend bands [list NSDM 0 $tap_select_split $width $top]
        }
        default {
            error "unknown cell kind '$kind'"
        }
    }
    return $bands
}
