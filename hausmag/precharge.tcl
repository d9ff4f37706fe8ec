# Precharge switch generator

proc hausmag::precharge {args} {
    variable rule
    set o [options hausmag::precharge {
        cell "" w 0.75 l 8 dummy_l "" spacing 0.3 ring_width 0.5
    } $args]
    dict with o {}

    # Check every parameter before anything is drawn
    set me hausmag::precharge
    if {$cell eq ""} {error "$me: -cell is required"}
    foreach name {w l spacing ring_width} {positive $me $name [set $name]}
    if {$w < 0.42} {error "$me: w $w um is below the model's least width of 0.42 um"}
    if {$l < 8} {error "$me: l $l um is below 8 um, too short to hold the switch's leakage"}
    if {$l > 20} {error "$me: l $l um is above the model's greatest length of 20 um"}
    foreach {name value} [list w $w l $l] {
        if {abs($value * 100 - round($value * 100)) > 1e-6} {
            error "$me: $name $value um is off the kit's 0.01 um grid"
        }
    }

    # Default the dummy to half the switch, rounding an odd 0.01 um up
    if {$dummy_l eq ""} {
        set dummy_l [format %.2f [expr {(round($l * 100) + 1) / 2 / 100.0}]]
        dict set o dummy_l $dummy_l
    }
    positive $me dummy_l $dummy_l
    if {$dummy_l < 0.35} {
        error "$me: dummy_l $dummy_l um is below the model's least length of 0.35 um"
    }
    if {$dummy_l > $l + 1e-9} {
        error "$me: dummy_l $dummy_l um is above l $l um, so the dummy would take back more charge than the switch injects"
    }
    if {abs($dummy_l * 100 - round($dummy_l * 100)) > 1e-6} {
        error "$me: dummy_l $dummy_l um is off the kit's 0.01 um grid"
    }
    if {$ring_width < $rule(tap_min_width)} {
        error "$me: ring width $ring_width um is below $rule(tap_min_width) um, too narrow for a contacted tap"
    }
    if {$spacing < $rule(diff_tap_space)} {
        error "$me: spacing $spacing um is below the kit's diffusion to tap rule of $rule(diff_tap_space) um"
    }

    draw_parts $me [list ${cell}_main ${cell}_dummy ${cell}_ring $cell] {
        precharge_draw $o
    }
}

# Device geometry as the kit draws a pfet_01v8_lvt with a top gate contact:
# the diffusion is centred 0.18 um below the origin, the source and drain
# contact columns sit 0.145 um inside its ends, and the gate's li runs along
# the top of the poly. The main switch is centred on the origin, and the
# injection dummy on its right shares the main's drain column, as the
# fingers of a two-finger device share their middle column.
proc hausmag::precharge_geometry {w l dummy_l} {
    set half [expr {$l / 2.0 + 0.29}]
    set dummy_half [expr {$dummy_l / 2.0 + 0.29}]
    set dummy_x [expr {$half + $dummy_half - 0.29}]
    set far_end [expr {$dummy_x + $dummy_half}]
    dict create half $half pitch [expr {$w + 0.9}] \
        column [expr {$half - 0.145}] \
        dummy_x $dummy_x \
        contact_y -0.18 \
        stub_bottom [expr {-$w / 2.0 - 0.2}] stub_top [expr {$w / 2.0 - 0.16}] \
        gate_bottom [expr {$w / 2.0 + 0.035}] gate_top [expr {$w / 2.0 + 0.285}] \
        poly_bottom [expr {-$w / 2.0 - 0.31}] poly_top [expr {$w / 2.0 + 0.305}] \
        gate_bar [expr {-$half - 0.45}] join_x [expr {$far_end + 0.55}] \
        f_via_x [expr {$far_end + 1.35}]
}

proc hausmag::precharge_draw {o} {
    dict with o {}
    set g [precharge_geometry $w $l $dummy_l]
    dict with g {}
    set rows {DUMMY ST ST F ST ST DUMMY}
    set last [expr {[llength $rows] - 1}]

    # Draw the switch and its dummy in cells of their own, since the kit draws at the origin
    foreach {part length} [list main $l dummy $dummy_l] {
        in_cell ${cell}_$part {
            sky130::sky130_fd_pr__pfet_01v8_lvt_draw [dict merge \
                [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] [dict create \
                w $w l $length nf 1 guard 0 full_metal 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]]
        }
    }

    # Ring around the rows, the gate bar on the left and the drain vias on the right
    set content [list [expr {$gate_bar - 0.2}] $poly_bottom [expr {$f_via_x + 0.165}] \
        [expr {$last * $pitch + $poly_top}]]
    set ring [guard_ring -cell ${cell}_ring -box $content -width $ring_width \
        -spacing $spacing -kind ntap -net VDD]
    lassign [dict get $ring inner] ring_x1 - ring_x2 -
    lassign [dict get $ring bbox] left - right top
    set ring_left [expr {$ring_x1 - $ring_width / 2.0}]
    set ring_right [expr {$ring_x2 + $ring_width / 2.0}]

    set ports [in_cell $cell {
        place ${cell}_ring

        for {set r 0} {$r <= $last} {incr r} {
            set y [expr {$r * $pitch}]
            set net [lindex $rows $r]
            box 0 0 0 0
            getcell ${cell}_main child 0 0 parent 0 [snap $y]um
            box 0 0 0 0
            getcell ${cell}_dummy child 0 0 parent [snap $dummy_x]um [snap $y]um

            # Tie the source to the ring on li
            paint_box li $ring_left [expr {$y + $stub_bottom}] [expr {-$column + 0.085}] \
                [expr {$y + $stub_top}]

            # Tie both gates and the drain of an end row to the ring, and stop there
            if {$net eq "DUMMY"} {
                paint_box li $ring_left [expr {$y + $gate_bottom}] [expr {$dummy_x + $dummy_l / 2.0}] \
                    [expr {$y + $gate_top}]
                paint_box li [expr {$column - 0.085}] [expr {$y + $contact_y - 0.085}] $ring_right \
                    [expr {$y + $contact_y + 0.085}]
                continue
            }

            # Run the switch's gate to the PRE_B bar and the dummy's gate to the PRE bar
            set gate_y [expr {$y + ($gate_bottom + $gate_top) / 2.0}]
            paint_box li [expr {$gate_bar - 0.2}] [expr {$y + $gate_bottom}] [expr {-$l / 2.0}] \
                [expr {$y + $gate_top}]
            foreach x [list $gate_bar $dummy_x] {
                paint_box mcon [expr {$x - 0.085}] [expr {$gate_y - 0.085}] \
                    [expr {$x + 0.085}] [expr {$gate_y + 0.085}]
            }

            # Draw the drain strap on li, the same for every unit, across the
            # dummy and out to the ST join. F's strap runs on under the join,
            # since li couples less to metal 2 there than metal 1 would.
            set drain_y [expr {$y + $contact_y}]
            set end [expr {$net eq "ST" ? $join_x : $f_via_x}]
            paint_box li [expr {$column - 0.085}] [expr {$drain_y - 0.085}] $end \
                [expr {$drain_y + 0.085}]
            via_stack $end $drain_y li m2
        }

        # Join the ST units on metal 2, and the switches' gates on metal 1
        set f_row [lsearch -exact $rows F]
        set st_rows [lsearch -all -exact $rows ST]
        set first_y [expr {[lindex $st_rows 0] * $pitch + $contact_y}]
        set last_y [expr {[lindex $st_rows end] * $pitch + $contact_y}]
        paint_box m2 [expr {$join_x - 0.16}] [expr {$first_y - 0.16}] [expr {$join_x + 0.16}] \
            [expr {$last_y + 0.16}]
        set bar_y1 [expr {$pitch + $gate_bottom}]
        set bar_y2 [expr {($last - 1) * $pitch + $gate_top}]
        paint_box m1 [expr {$gate_bar - 0.2}] $bar_y1 [expr {$gate_bar + 0.2}] $bar_y2

        # Join the dummies' gates on metal 1 from below the first unit's
        # strap to the top row, so the bar crosses every unit's strap once
        # and loads each node alike
        set pre_y1 [expr {$pitch + $stub_bottom}]
        set pre_y2 [expr {$last * $pitch + $poly_top}]
        paint_box m1 [expr {$dummy_x - 0.2}] $pre_y1 [expr {$dummy_x + 0.2}] $pre_y2
        set pre_y [expr {$pre_y2 - 0.16}]
        via_stack $dummy_x $pre_y m1 m2

        # Put the pads on metal 2 over the ring: F and ST on the right edge,
        # ST at the last ST row to keep it away from F, PRE_B on the left
        # edge level with F's gate, and PRE on the top edge over its bar
        set f_y [expr {$f_row * $pitch + $contact_y}]
        set st_y $last_y
        set gate_y [expr {$f_row * $pitch + ($gate_bottom + $gate_top) / 2.0}]
        via_stack $gate_bar $gate_y m1 m2
        set pads [dict create \
            F [list [expr {$f_via_x - 0.16}] [expr {$f_y - 0.3}] $right [expr {$f_y + 0.3}]] \
            ST [list [expr {$f_via_x - 0.16}] [expr {$st_y - 0.3}] $right [expr {$st_y + 0.3}]] \
            PRE_B [list $left [expr {$gate_y - 0.3}] [expr {$gate_bar + 0.16}] [expr {$gate_y + 0.3}]] \
            PRE [list [expr {$dummy_x - 0.3}] [expr {$pre_y - 0.16}] [expr {$dummy_x + 0.3}] $top]]
        paint_box m2 [expr {$join_x - 0.16}] [expr {$st_y - 0.16}] $f_via_x [expr {$st_y + 0.16}]
        set ports [dict create]
        dict for {net pad} $pads {
            set pad [lmap value $pad {snap $value}]
            paint_box m2 {*}$pad
            port_box $net m2 {*}$pad
            dict set ports $net $pad
        }
        dict set ports VDD [label_ring $ring VDD]
    }]

    return [dict create cell $cell bbox [dict get $ring bbox] ports $ports order $rows]
}
