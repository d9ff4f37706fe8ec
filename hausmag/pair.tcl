# Interdigitated input pair generator

# Expand the finger pattern with dummies, each row as {kind width part}, where
# part is the letter whose row cell is placed
proc hausmag::pair_rows {pattern dummies widths} {
    set fingers {}
    foreach letter [split $pattern ""] {
        lappend fingers [list $letter [dict get $widths $letter] $letter]
    }
    set first [list DUMMY {*}[lrange [lindex $fingers 0] 1 end]]
    set last [list DUMMY {*}[lrange [lindex $fingers end] 1 end]]
    return [list {*}[lrepeat $dummies $first] {*}$fingers {*}[lrepeat $dummies $last]]
}

# Find one device's centroid, in finger positions from 0
proc hausmag::pair_centroid {pattern letter} {
    set sum 0
    set count 0
    set i 0
    foreach item [split $pattern ""] {
        if {$item eq $letter} {
            incr sum $i
            incr count
        }
        incr i
    }
    return [expr {double($sum) / $count}]
}

proc hausmag::pair {args} {
    set o [options hausmag::pair {
        cell "" w 3.1 l 3.5 pattern ABBA ratio 1 dummies 1
        spacing 0.3 ring_width 0.5 load_w 0
    } $args]
    dict with o {}

    # Check every parameter before anything is drawn
    set me hausmag::pair
    if {$cell eq ""} {error "$me: -cell is required"}
    positive $me w $w
    positive $me l $l
    positive $me ratio $ratio
    if {$w < 0.42} {error "$me: w $w um is below the model's least width of 0.42 um"}
    if {abs($w * 100 - round($w * 100)) > 1e-6} {
        error "$me: w $w um is off the kit's 0.01 um width grid"
    }
    if {$l < 0.35} {error "$me: l $l um is below the analog least length of 0.35 um"}
    if {$l > 20} {error "$me: l $l um is above the model's greatest length of 20 um"}
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "$me: -dummies must be a whole number, got '$dummies'"
    }
    if {$pattern eq ""} {error "$me: -pattern is empty"}
    if {![regexp {^[ABL]+$} $pattern]} {
        error "$me: -pattern may hold only the letters A, B and L, got '$pattern'"
    }
    foreach letter {A B} {
        if {[string first $letter $pattern] < 0} {
            error "$me: -pattern '$pattern' has no finger of $letter"
        }
    }
    if {![string is double -strict $load_w] || $load_w < 0} {
        error "$me: load_w must be a number of um, zero or more, got '$load_w'"
    }
    set loaded [expr {[string first L $pattern] >= 0}]
    if {$loaded && $load_w == 0} {
        error "$me: -pattern '$pattern' has L fingers but no -load_w"
    }
    if {!$loaded && $load_w != 0} {
        error "$me: -load_w $load_w is given but -pattern '$pattern' has no L finger"
    }
    if {$loaded && $load_w < 0.42} {
        error "$me: load_w $load_w um is below the model's least width of 0.42 um"
    }
    if {abs($load_w * 100 - round($load_w * 100)) > 1e-6} {
        error "$me: load_w $load_w um is off the kit's 0.01 um width grid"
    }

    # Round B's width to 0.01 um, since the kit centres each finger on the 5 nm grid
    set width_b [format %.2f [expr {round($w * $ratio * 100) / 100.0}]]
    if {$width_b < 0.42} {
        error "$me: B's width $width_b um is below the model's least width of 0.42 um"
    }
    set widths [dict create A [format %.2f $w] B $width_b]
    set parts [list ${cell}_a ${cell}_b]
    if {$loaded} {
        dict set widths L [format %.2f $load_w]
        lappend parts ${cell}_l
    }
    set rows [pair_rows $pattern $dummies $widths]

    set result [draw_parts $me [list {*}$parts ${cell}_ring $cell] {
        pair_draw $o $rows $widths
    }]
    dict set result widths $widths
    set centroids {}
    foreach letter [dict keys $widths] {
        dict set centroids $letter [pair_centroid $pattern $letter]
    }
    dict set result centroids $centroids
    return $result
}

proc hausmag::pair_draw {o rows widths} {
    dict with o {}

    # Draw one row cell per device, since the kit draws at the origin
    dict for {letter width} $widths {
        in_cell ${cell}_[string tolower $letter] {
            set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] [dict create \
                w $width l $l nf 1 guard 0 full_metal 0 topc 1 botc 0 \
                viasrc 0 viadrn 0 viagate 0]]
            sky130::sky130_fd_pr__nfet_01v8_lvt_draw $parameters
        }
    }

    # Space the rows by one um of diffusion
    set centres {}
    set y 0.0
    set previous ""
    foreach row $rows {
        set width [lindex $row 1]
        if {$previous ne ""} {set y [expr {$y + ($previous + $width) / 2.0 + 1.0}]}
        lappend centres $y
        set previous $width
    }

    # Place S on the left and the drains between the gates on the right,
    # which keeps GA and GB apart
    set half_x [expr {($l + 0.58) / 2.0}]
    set contact_x [expr {$half_x - 0.23}]
    set bar_width 0.4
    set run 0.5
    set bar_pitch 0.8
    set source_x [expr {-$half_x - 0.6 - $bar_width}]
    set right [list GA DA DB GB]
    set bar_x0 [expr {$half_x + 0.6}]
    set stub_end [expr {$bar_x0 + ([llength $right] - 1) * $bar_pitch + $bar_width}]
    set first [lindex $rows 0 1]
    set last [lindex $rows end 1]
    set box_y1 [expr {-$first / 2.0 - 0.285}]
    set box_y2 [expr {[lindex $centres end] + $last / 2.0 + 0.285}]
    set content [list $source_x $box_y1 $stub_end $box_y2]

    set ring [guard_ring -cell ${cell}_ring -box $content -width $ring_width \
        -spacing $spacing -kind ptap -net VSS]
    lassign [dict get $ring inner] ring_x1 - ring_x2 -
    set ring_left [expr {$ring_x1 - $ring_width / 2.0}]
    set ring_right [expr {$ring_x2 + $ring_width / 2.0}]

    set bars [dict create S [list $source_x $box_y1 [expr {$source_x + $bar_width}] $box_y2]]
    set i 0
    foreach net $right {
        set x [expr {$bar_x0 + $i * $bar_pitch}]
        dict set bars $net [list $x $box_y1 [expr {$x + $bar_width}] $box_y2]
        incr i
    }

    set ports [in_cell $cell {
        place ${cell}_ring

        foreach row $rows y $centres {
            lassign $row kind width letter
            box 0 0 0 0
            getcell ${cell}_[string tolower $letter] child 0 0 parent 0 [expr {round($y / 0.005)}]
            set gate_bottom [expr {$y + $width / 2.0 + 0.035}]
            set gate_top [expr {$y + $width / 2.0 + 0.285}]

            # Keep the stubs of a finger under 0.46 um li.3's 0.17 um below its gate strap
            set stub_bottom [expr {$y - 0.155 - $run / 2.0}]
            set stub_top [expr {min($y - 0.155 + $run / 2.0, $gate_bottom - 0.17)}]

            # Tie a dummy to the ring on every terminal
            if {$kind eq "DUMMY"} {
                paint_box li $ring_left $stub_bottom [expr {-$contact_x}] $stub_top
                paint_box li $contact_x $stub_bottom $ring_right $stub_top
                paint_box li [expr {-$half_x + 0.29}] $gate_bottom $ring_right $gate_top
                continue
            }

            # Run every stub to the same ends, so that only the contacts differ
            paint_box li $source_x $stub_bottom [expr {-$contact_x}] $stub_top
            paint_box li $contact_x $stub_bottom $stub_end $stub_top
            paint_box li [expr {-$half_x + 0.29}] $gate_bottom $stub_end $gate_top
            set contacts [list S $stub_bottom $stub_top]
            if {$kind ne "L"} {lappend contacts D$kind $stub_bottom $stub_top}
            lappend contacts [expr {$kind eq "L" ? "GB" : "G$kind"}] $gate_bottom $gate_top
            foreach {net bottom top} $contacts {
                lassign [dict get $bars $net] x1 - x2 -
                set cx [expr {($x1 + $x2) / 2.0}]
                set cy [expr {($bottom + $top) / 2.0}]
                paint_box mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] \
                    [expr {$cx + 0.085}] [expr {$cy + 0.085}]
            }

            # Strap a load finger's drain to its source over the channel,
            # since no S bar runs on the right
            if {$kind eq "L"} {
                set cy [expr {($stub_bottom + $stub_top) / 2.0}]
                foreach cx [list [expr {-$contact_x - 0.085}] [expr {$contact_x + 0.085}]] {
                    paint_box mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] \
                        [expr {$cx + 0.085}] [expr {$cy + 0.085}]
                }
                paint_box m1 [expr {-$contact_x - 0.23}] [expr {$cy - 0.145}] \
                    [expr {$contact_x + 0.23}] [expr {$cy + 0.145}]
            }
        }

        # Label each bar on metal 1 as its port
        dict for {net bar} $bars {
            paint_box m1 {*}$bar
            port_box $net m1 {*}$bar
        }
        set side [dict get $ring ports VSS]
        paint_box m1 {*}$side
        port_box VSS m1 {*}$side
        dict set bars VSS $side
    }]

    return [dict create cell $cell bbox [dict get $ring bbox] ports $ports \
        order [lmap row $rows {lindex $row 0}]]
}
