# usage: CELLS="CELL ..." magic -dnull -noconsole -rcfile MAGICRC gen/build.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]
source [file join $root gen recipes.tcl]

# plain numbers in a property are read at another scale, so give microns
proc box_string {x0 y0 x1 y1} {
    set values {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend values [format %.3fum $value]
    }
    return [join $values]
}

proc set_box {x0 y0 x1 y1} {
    box values {*}[box_string $x0 $y0 $x1 $y1]
}

proc draw_box {layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    paint $layer
}

proc place_leaves {leaves} {
    foreach leaf $leaves {
        lassign $leaf name site
        set x [template::width $site]
        set_box $x 0 $x 0
        set use [getcell $name child 0 0]
        select clear
        select cell $use
        flatten -doinplace
        select clear
    }
}

proc draw_wires {recipe} {
    if {![dict exists $recipe wires]} {
        return
    }
    foreach wire [dict get $recipe wires] {
        draw_box {*}$wire
    }
}

# wells are paint, implants are mask hints
proc draw_bands {kind width} {
    foreach band [template::bands $kind $width] {
        lassign $band layer x0 y0 x1 y1
        if {$layer in {nwell pwell}} {
            draw_box $layer $x0 $y0 $x1 $y1
        } else {
            property MASKHINTS_$layer [box_string $x0 $y0 $x1 $y1]
        }
    }
}

proc draw_rails {width} {
    set height $template::row_height
    set half_m1 [expr {$template::rail_width / 2.0}]
    set half_li [expr {$template::li_rail_width / 2.0}]
    set half_ct [expr {$template::mcon_size / 2.0}]
    set sites [expr {int(round($width / $template::site_width))}]

    foreach y [list 0 $height] {
        draw_box metal1 0 [expr {$y - $half_m1}] $width [expr {$y + $half_m1}]
        draw_box locali 0 [expr {$y - $half_li}] $width [expr {$y + $half_li}]
        for {set i 0} {$i < $sites} {incr i} {
            set x [expr {$template::pin_x0 + $i * $template::site_width}]
            draw_box viali [expr {$x - $half_ct}] [expr {$y - $half_ct}] \
                [expr {$x + $half_ct}] [expr {$y + $half_ct}]
        }
    }
}

proc label_port {name layer x0 y0 x1 y1 index direction use} {
    set_box $x0 $y0 $x1 $y1
    label $name FreeSans 0.1u 0 0 0 c $layer
    port $name make $index
    port $name class $direction
    port $name use $use
}

proc label_ports {recipe width} {
    global supply_pins
    set height $template::row_height
    set half_m1 [expr {$template::rail_width / 2.0}]
    set index 0
    foreach port [dict get $recipe ports] {
        incr index
        if {[dict exists [dict get $recipe pins] $port]} {
            lassign [dict get $recipe pins $port] layer x y direction use
            label_port $port $layer $x $y $x $y $index $direction $use
            continue
        }
        lassign [dict get $supply_pins $port] layer use direction
        switch -- $port {
            VGND {label_port $port $layer 0 [expr {-$half_m1}] $width $half_m1 $index $direction $use}
            VPWR {label_port $port $layer 0 [expr {$height - $half_m1}] $width [expr {$height + $half_m1}] $index $direction $use}
            VNB {label_port $port $layer 0 0 $width 0.1 $index $direction $use}
            VPB {label_port $port $layer 0 [expr {$height - 0.1}] $width $height $index $direction $use}
        }
    }
}

proc build_cell {cell recipe} {
    global root
    set width [template::width [dict get $recipe sites]]

    load $cell -silent
    place_leaves [dict get $recipe leaves]
    draw_wires $recipe
    draw_bands [dict get $recipe kind] $width
    draw_rails $width
    label_ports $recipe $width

    property FIXED_BBOX [box_string 0 0 $width $template::row_height]
    property LEFclass [dict get $recipe class]
    property LEFsite $template::site
    property LEFsymmetry "X Y"

    # views
    select top cell
    cd [file join $root build mag]
    save $cell
    gds write [file join $root build gds $cell.gds]
    set lef [file join $root build lef $cell.lef]
    lef write $lef
    prepend_line $lef "# $cell, written by gen/build.tcl from gen/recipes.tcl and the leaf layouts"

    # magic writes the .ext beside the first leaf it read unless given a path
    extract path [file join $root build mag]
    extract all
    ext2spice lvs
    ext2spice -o [file join $root build cdl $cell.cdl]
    file delete $cell.ext
    cd $root
}

proc prepend_line {file line} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set channel [open $file w]
    puts $channel $line
    puts -nonewline $channel $text
    close $channel
}

proc write_site_lef {file} {
    set channel [open $file w]
    puts $channel "# site $template::site, written by gen/build.tcl from tech/template.tcl"
    puts $channel "VERSION 5.7 ;"
    puts $channel "SITE $template::site"
    puts $channel "  CLASS CORE ;"
    puts $channel "  SYMMETRY Y ;"
    puts $channel [format "  SIZE %.3f BY %.3f ;" $template::site_width $template::row_height]
    puts $channel "END $template::site"
    puts $channel "END LIBRARY"
    close $channel
}

# folders and search path
foreach folder {mag gds lef cdl} {
    file mkdir [file join $root build $folder]
}
path search [concat [file join $root leaf] [path search]]
gds library false

# cells
set cells [expr {[info exists env(CELLS)] ? $env(CELLS) : [dict keys $recipes]}]
set status 0
foreach cell $cells {
    if {![dict exists $recipes $cell]} {
        puts stderr "build: no recipe for $cell"
        set status 1
        continue
    }
    if {[catch {build_cell $cell [dict get $recipes $cell]} message]} {
        puts stderr "build: $cell: $message"
        set status 1
    }
}
write_site_lef [file join $root build lef $template::site.lef]
if {$status} {
    exit 1
}
quit -noprompt
