# Switched current cell generator

proc hausmag::switched_cell {args} {
    set o [options hausmag::switched_cell {
        cell "" w 0.84 l 0.35 cap_slices 1 units 4 spacing 0.3 ring_width 0.5
        clamp_model nfet_01v8_lvt
    } $args]
    dict with o {}

    # Check every parameter before anything is drawn
    set me hausmag::switched_cell
    if {$cell eq ""} {error "$me: -cell is required"}
    positive $me w $w
    positive $me l $l
    if {$w < 0.84} {
        error "$me: w $w um is below 0.84 um, so the half-size dummy would fall below the model's least width of 0.42 um"
    }
    if {$l < 0.35} {error "$me: l $l um is below the analog least length of 0.35 um"}
    if {$l > 20} {error "$me: l $l um is above the model's greatest length of 20 um"}
    foreach {name value} [list w $w l $l] {
        if {abs($value * 100 - round($value * 100)) > 1e-6} {
            error "$me: $name $value um is not a multiple of 0.01 um, so its half would leave the 5 nm grid"
        }
    }
    # The clamp is drawn from the specification's devices alone, and of
    # those only nfet_01v8_lvt sits in this cell's thin oxide row
    if {$clamp_model ne "nfet_01v8_lvt"} {
        error "$me: -clamp_model must be nfet_01v8_lvt, the one device of the specification that the row can hold, got '$clamp_model'"
    }
    foreach {name value} [list cap_slices $cap_slices units $units] {
        if {![string is integer -strict $value] || $value < 1} {
            error "$me: -$name must be a whole number above 0, got '$value'"
        }
    }

    # Draw the parts, and remove every one of them if any step fails
    draw_parts $me [list ${cell}_main ${cell}_dummy ${cell}_dump ${cell}_clamp ${cell}_ring $cell] {
        switched_draw $o
    }
}

# Device geometry as the kit draws it with a top gate contact only: the
# diffusion is centred 0.155 um below the origin, and strip k (0 to nf) is
# the source or drain contact between the gates
proc hausmag::switched_device {w l nf} {
    set pitch [expr {$l + 0.29}]
    set half [expr {($nf * $pitch + 0.29) / 2.0}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {-$half + 0.145 + $k * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {-$half + 0.29 + $l / 2.0 + $k * $pitch}]
    }
    dict create w $w l $l nf $nf half $half top [expr {-0.155 + $w / 2.0}] \
        strips $strips gates $gates
}

# Plan the row from left to right: the clamp, the dump switch, then one
# slice (main finger and its dummy) per capacitor slice
proc hausmag::switched_plan {w l slices units} {
    set clamp [switched_device 1.0 1.0 $units]
    set dump [switched_device $w $l $slices]
    set main [switched_device $w $l 1]
    set dummy [switched_device [expr {$w / 2.0}] $l 1]
    set gap 0.3

    set row {}
    set x 0.0
    foreach {kind device after} [list clamp $clamp $gap dump $dump $gap] {
        set x [expr {$x + [dict get $device half]}]
        lappend row [list $kind $x]
        set x [expr {$x + [dict get $device half] + $after}]
    }
    for {set s 0} {$s < $slices} {incr s} {
        foreach {kind device} [list main $main dummy $dummy] {
            set x [expr {$x + [dict get $device half]}]
            lappend row [list $kind $x]
            set x [expr {$x + [dict get $device half] + $gap}]
        }
    }
    dict create devices [dict create clamp $clamp dump $dump main $main dummy $dummy] \
        row $row width [expr {$x - $gap}]
}

# Place a device's cell at x with its diffusion top at y = 0, join its gate
# contacts and run a stub from each gate up to the track at track_y; return
# the gates' x
proc hausmag::row_device {cell x device track_y rail} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [expr {round($x / 0.005)}] \
        [expr {round(-[dict get $device top] / 0.005)}]
    set gates [dict get $device gates]
    set half_l [expr {[dict get $device l] / 2.0}]
    paint_box li [expr {$x + [lindex $gates 0] - $half_l}] 0.19 \
        [expr {$x + [lindex $gates end] + $half_l}] 0.36
    set places {}
    foreach gate $gates {
        set cx [expr {$x + $gate}]
        track_stub $cx 0.19 [expr {$track_y + $rail}] $track_y
        lappend places $cx
    }
    return $places
}

# Net of each source or drain strip: the clamp keeps VDD at its even strips,
# and the dump switch ends on SINK next to the first main finger
proc hausmag::switched_strip_nets {kind nf} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        switch -- $kind {
            clamp {lappend nets [expr {$k % 2 ? "SINK" : "VDD"}]}
            dump {lappend nets [expr {($nf - $k) % 2 ? "VDD" : "SINK"}]}
            main {lappend nets [expr {$k ? "CAP" : "SINK"}]}
            dummy {lappend nets CAP}
        }
    }
    return $nets
}

proc hausmag::switched_draw {o} {
    dict with o {}
    set plan [switched_plan $w $l $cap_slices $units]
    set devices [dict get $plan devices]
    set gate_nets {clamp VCLAMP dump EN_B main EN dummy EN_B}

    # Draw each device in a cell of its own, since the kit draws at the origin
    dict for {kind device} $devices {
        set model [expr {$kind eq "clamp" ? $clamp_model : "nfet_01v8_lvt"}]
        in_cell ${cell}_$kind {
            set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] [dict create \
                w [dict get $device w] l [dict get $device l] nf [dict get $device nf] \
                guard 0 full_metal 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]]
            sky130::sky130_fd_pr__${model}_draw $parameters
        }
    }

    # Set the tracks: gates above the row, sources and drains below, with
    # every diffusion top at y = 0
    set rail 0.3
    set deepest 0.0
    dict for {kind device} $devices {
        set deepest [expr {max($deepest, [dict get $device w])}]
    }
    set track [dict create \
        EN_B 0.6 VCLAMP 1.1 EN 1.1 \
        VDD [expr {-$deepest - 0.55}] CAP [expr {-$deepest - 0.55}] \
        SINK [expr {-$deepest - 1.05}]]
    set content [list 0.0 [dict get $track SINK] [dict get $plan width] \
        [expr {[dict get $track EN] + $rail}]]

    set ring [guard_ring -cell ${cell}_ring -box $content -width $ring_width \
        -spacing $spacing -kind ptap -net VSS]

    set result [in_cell $cell {
        place ${cell}_ring
        set reach [dict create]

        foreach placed [dict get $plan row] {
            lassign $placed kind x
            set device [dict get $devices $kind]
            set bottom [expr {-[dict get $device w]}]
            set net [dict get $gate_nets $kind]
            foreach cx [row_device ${cell}_$kind $x $device [dict get $track $net] $rail] {
                dict lappend reach $net $cx
            }

            # Run each source and drain strip down to its net's track
            foreach strip [dict get $device strips] net [switched_strip_nets $kind [dict get $device nf]] {
                set cx [expr {$x + $strip}]
                set y [dict get $track $net]
                track_stub $cx $y [expr {$bottom - 0.02}] $y
                dict lappend reach $net $cx
            }
        }

        # Draw the tracks on metal 1, each as long as its contacts need, with its label
        set ports [track_bars $reach $track $rail]
        dict for {net bar} $ports {
            port_box $net m1 {*}$bar
        }

        # Label the ring net in this cell too
        set side [dict get $ring ports VSS]
        paint_box m1 {*}$side
        port_box VSS m1 {*}$side
        dict set ports VSS $side
        set ports
    }]

    set fingers [dict create]
    dict for {kind device} $devices {
        dict set fingers $kind [dict create count [expr {$kind in {main dummy} ? $cap_slices : [dict get $device nf]}] \
            w [dict get $device w] l [dict get $device l] \
            model [expr {$kind eq "clamp" ? $clamp_model : "nfet_01v8_lvt"}]]
    }
    return [dict create cell $cell bbox [dict get $ring bbox] ports $result fingers $fingers]
}
