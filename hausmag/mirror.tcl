# Ratioed current mirror generator

# Order the rows common-centroid: dummies outside, the diode next to one
# dummy, and the other units mirrored about the centre of the rest
proc hausmag::mirror_order {units diode dummies} {
    set half {}
    set centre {}
    dict for {net count} $units {
        if {$net eq $diode} continue
        for {set i 0} {$i < $count / 2} {incr i} {lappend half $net}
        if {$count % 2} {lappend centre $net}
    }
    set rows [lrepeat $dummies DUMMY]
    for {set i 0} {$i < [dict get $units $diode]} {incr i} {lappend rows $diode}
    lappend rows {*}$half {*}$centre {*}[lreverse $half]
    lappend rows {*}[lrepeat $dummies DUMMY]
    return $rows
}

proc hausmag::mirror {args} {
    set o [options hausmag::mirror {
        cell "" device nfet_01v8_lvt w 2 l 20 series 7
        units {IBIAS 1 ST 1 F 4} diode IBIAS gates {} dummies 1 source ""
        spacing 0.3 ring_width 0.5
    } $args]
    dict with o {}

    # Check every parameter before anything is drawn
    set me hausmag::mirror
    if {$cell eq ""} {error "$me: -cell is required"}
    switch -- $device {
        nfet_01v8_lvt {set kind ptap; set well_net VSS}
        pfet_01v8_lvt {set kind ntap; set well_net VDD}
        default {
            error "$me: device '$device' is not supported, only nfet_01v8_lvt and pfet_01v8_lvt"
        }
    }
    if {$source eq ""} {set source $well_net}
    dict set o source $source
    dict set o kind $kind
    positive $me w $w
    positive $me l $l
    if {$w < 0.42} {error "$me: w $w um is below the model's least width of 0.42 um"}
    if {$l < 0.35} {error "$me: l $l um is below the analog least length of 0.35 um"}
    if {$l > 20} {error "$me: l $l um is above the model's greatest length of 20 um, use -series"}
    foreach {name value} [list series $series dummies $dummies] {
        if {![string is integer -strict $value] || $value < 0 || ($name eq "series" && $value < 1)} {
            error "$me: -$name must be a whole number, got '$value'"
        }
    }
    if {[catch {dict size $units}] || [dict size $units] == 0} {
        error "$me: -units must map port names to unit counts, got '$units'"
    }
    dict for {net count} $units {
        if {![string is integer -strict $count] || $count < 1} {
            error "$me: unit count of $net must be a whole number above 0, got '$count'"
        }
        if {$net eq $source || $net eq "DUMMY"} {error "$me: unit name '$net' is reserved"}
    }
    if {![dict exists $units $diode]} {error "$me: diode '$diode' is not one of the units"}
    if {[catch {dict size $gates}]} {
        error "$me: -gates must map unit names to gate nets, got '$gates'"
    }
    dict for {net gate} $gates {
        if {![dict exists $units $net]} {error "$me: -gates names '$net', which is not one of the units"}
        if {![dict exists $units $gate]} {
            error "$me: gate net '$gate' of $net is not one of the units"
        }
        if {$net eq $diode && $gate ne $diode} {
            error "$me: the diode's gate cannot be moved off $diode"
        }
    }

    # Put every gate on the diode's bar unless -gates moves it
    set nets [dict keys $units]
    set gate_nets {}
    foreach net $nets {
        dict set gate_nets $net [expr {[dict exists $gates $net] ? [dict get $gates $net] : $diode}]
    }
    dict set o gates $gate_nets
    set rows [mirror_order $units $diode $dummies]
    set geometry [mirror_geometry $w $l $series [llength $nets] [llength $rows]]

    draw_parts $me [list ${cell}_row ${cell}_ring $cell] {
        mirror_draw $o $rows $nets $geometry
    }
}

# Row geometry about the row's own origin, as the kit draws it. The source
# and drain stubs of a narrow row stay a whole contact tall (0.3 um at
# w = 0.42 um), since the inset that suits wide rows leaves no li.
proc hausmag::mirror_geometry {w l series bars count} {
    set g [dict create pitch [expr {$w + 1.0}] \
        half_x [expr {($series * ($l + 0.29) + 0.29) / 2.0}] \
        gate_bottom [expr {$w / 2.0 + 0.035}] \
        row_top [expr {$w / 2.0 + 0.285}] \
        stub_bottom [expr {min(-$w / 2.0 + 0.045, -0.305)}] \
        stub_top [expr {max($w / 2.0 - 0.355, -0.005)}] \
        bar_width 0.4 bar_pitch 0.8]
    dict with g {
        set bar_x0 [expr {$half_x + 0.6}]
        set box_y1 [expr {-$row_top}]
        set box_y2 [expr {($count - 1) * $pitch + $row_top}]
        set box_x2 [expr {$bar_x0 + ($bars - 1) * $bar_pitch + $bar_width}]
    }
    dict set g bar_x0 $bar_x0
    dict set g box_y1 $box_y1
    dict set g box_y2 $box_y2
    dict set g content [list [expr {-[dict get $g half_x]}] $box_y1 $box_x2 $box_y2]
    return $g
}

proc hausmag::mirror_draw {o rows nets geometry} {
    dict with o {}
    dict with geometry {}
    set count [llength $rows]

    # Draw one row in a cell of its own, since the kit draws at the origin
    set row_cell ${cell}_row
    in_cell $row_cell {
        set parameters [dict merge [sky130::sky130_fd_pr__${device}_defaults] [dict create \
            w $w l $l nf $series guard 0 full_metal 0 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0]]
        sky130::sky130_fd_pr__${device}_draw $parameters
    }

    # An ntap ring paints its well as one solid box, which covers every row
    set ring [guard_ring -cell ${cell}_ring -box $content -width $ring_width \
        -spacing $spacing -kind $kind -net $source]
    lassign [dict get $ring inner] ring_x1 - ring_x2 -
    set ring_left [expr {$ring_x1 - $ring_width / 2.0}]
    set ring_right [expr {$ring_x2 + $ring_width / 2.0}]

    set result [in_cell $cell {
        place ${cell}_ring
        set ports [dict create $source [dict get $ring ports $source]]

        # Rows with source, drain and gate straps
        set contact_x [expr {$half_x - 0.23}]
        for {set r 0} {$r < $count} {incr r} {
            set y [expr {$r * $pitch}]
            box 0 0 0 0
            getcell $row_cell child 0 0 parent 0 [expr {round($y / 0.005)}]
            set net [lindex $rows $r]
            paint_box li $ring_left [expr {$y + $stub_bottom}] [expr {-$contact_x}] [expr {$y + $stub_top}]
            if {$net eq "DUMMY"} {
                set drain_end $ring_right
                set gate_end $ring_right
            } else {
                set bar [expr {$bar_x0 + [lsearch -exact $nets $net] * $bar_pitch}]
                set gate_bar [expr {$bar_x0 + [lsearch -exact $nets [dict get $gates $net]] * $bar_pitch}]
                set drain_end [expr {$bar + $bar_width}]
                set gate_end [expr {$gate_bar + $bar_width}]
                set cx [expr {$bar + $bar_width / 2.0}]
                set cy [expr {$y + ($stub_bottom + $stub_top) / 2.0}]
                paint_box mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
                set cx [expr {$gate_bar + $bar_width / 2.0}]
                set cy [expr {$y + ($gate_bottom + $row_top) / 2.0}]
                paint_box mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
            }
            paint_box li $contact_x [expr {$y + $stub_bottom}] $drain_end [expr {$y + $stub_top}]
            paint_box li [expr {-$half_x + 0.29}] [expr {$y + $gate_bottom}] $gate_end [expr {$y + $row_top}]
        }

        # Vertical bars on metal 1, one per unit net
        set i 0
        foreach net $nets {
            set x [expr {$bar_x0 + $i * $bar_pitch}]
            set bar [list $x $box_y1 [expr {$x + $bar_width}] $box_y2]
            paint_box m1 {*}$bar
            port_box $net m1 {*}$bar
            dict set ports $net $bar
            incr i
        }

        # Ring net labelled in this cell too
        set side [dict get $ring ports $source]
        paint_box m1 {*}$side
        port_box $source m1 {*}$side
        set ports
    }]

    return [dict create cell $cell bbox [dict get $ring bbox] ports $result order $rows gates $gates]
}
