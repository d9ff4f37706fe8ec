# Clamp bias of the switched cells
#
# VCLAMP, the gate of the drain clamps in both switched cells, is taken
# from a replica of the I_f cell's main switch rather than from VSS, so that
# the clamp level follows the sink's drain in normal operation: V(TF) less
# the main switch's V_GS (architecture, Out-of-range T_f). Every device is
# nfet_01v8_lvt, the clamp fingers' own model, and the level rests on
# current densities alone.
#
#   RA, RB  replica: two of W = 0.42 um, L = 20 um in series, gates and
#           drain on VDD, source on R. They carry 37.5 nA, far above the
#           main switch's current density, so R sits below the sink's drain.
#   FP      sixteen fingers of the clamp finger's size (W = 1 um, L = 1 um)
#           as a diode from VCLAMP to R, fed 12.5 nA from the PMOS bias. A
#           clamp finger at rest carries 12.5 nA alone, so the level sits
#           below R by U_T ln 16.
#   S       four units of W = 2 um, L = 4 um on the comparator's CB, like
#           its tail units: 50 nA out of R, of which FP brings 12.5 nA and
#           the replica the rest.
#
# The replica lies in the upper row and FP and S in the lower one. R joins
# the two rows at the right end, and VCLAMP's gate and drain tracks join at
# the left end.

set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {common guard_ring switched_cell} {
    source [file join $root hausmag $file.tcl]
}
set out [file join $root build]
file mkdir $out/mag $out/gds

set cell hm_clamp_bias
set model nfet_01v8_lvt

# Devices of each row from left to right: kind, w, l, fingers, gate net, the
# net of each source or drain strip, and the gap after it
set rows {
    upper {
        ra 0.42 20 1 VDD_GATE {VDD N1} 0.6
        rb 0.42 20 1 VDD_GATE {N1 R} 0
    }
    lower {
        fp 1 1 16 VCLAMP_GATE {VCLAMP R VCLAMP R VCLAMP R VCLAMP R VCLAMP R VCLAMP R VCLAMP R VCLAMP R VCLAMP} 0.6
        s 2 4 4 CB {VSS R VSS R VSS} 0
    }
}

# Set the rows' heights, each diffusion top at its row's y. Gate tracks lie
# above a row and source and drain tracks below it. The upper row's R track
# is its lowest, so R's join at the right end crosses no other track.
set rail 0.3
set lower_y 0.0
set upper_y 3.5
set track [dict create \
    VCLAMP_GATE [expr {$lower_y + 0.6}] CB [expr {$lower_y + 0.6}] \
    R_LOWER [expr {$lower_y - 2.55}] VCLAMP [expr {$lower_y - 3.05}] \
    VDD_GATE [expr {$upper_y + 0.6}] \
    N1 [expr {$upper_y - 0.42 - 0.55}] VDD [expr {$upper_y - 0.42 - 1.05}] \
    R [expr {$upper_y - 0.42 - 1.55}]]

# Draw each device in a cell of its own and plan both rows, which start
# 1 um in from the ring to leave room for the joins at the left end
set plan {}
set width 0.0
foreach {name devices} $rows {
    set x 1.0
    foreach {kind w l nf gate nets gap} $devices {
        hausmag::in_cell ${cell}_$kind {
            set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] [dict create \
                w $w l $l nf $nf guard 0 full_metal 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]]
            sky130::sky130_fd_pr__${model}_draw $parameters
        }
        set device [hausmag::switched_device $w $l $nf]
        set x [expr {$x + [dict get $device half]}]
        lappend plan [list $name $kind $x $device $gate $nets]
        set x [expr {$x + [dict get $device half] + $gap}]
    }
    set width [expr {max($width, $x + 1.0)}]
}

set content [list 0.0 [expr {[dict get $track VCLAMP] - 0.3}] $width \
    [expr {[dict get $track VDD_GATE] + $rail}]]
set ring [hausmag::guard_ring -cell ${cell}_ring -box $content -width 0.5 -spacing 0.3 \
    -kind ptap -net VSS]
set ring_bottom [lindex [dict get $ring sides] 0]

# Join a gate track to a drain track at the left end, 0.6 um past both
proc join_left {gate_bar drain_bar} {
    set x1 [expr {min([lindex $gate_bar 0], [lindex $drain_bar 0]) - 0.6}]
    hausmag::paint_box m1 $x1 [lindex $drain_bar 1] [expr {$x1 + 0.3}] [lindex $gate_bar 3]
    hausmag::paint_box m1 $x1 [lindex $gate_bar 1] [lindex $gate_bar 0] [lindex $gate_bar 3]
    hausmag::paint_box m1 $x1 [lindex $drain_bar 1] [lindex $drain_bar 0] [lindex $drain_bar 3]
}

hausmag::in_cell $cell {
    hausmag::place ${cell}_ring
    set reach [dict create]
    foreach placed $plan {
        lassign $placed name kind x device gate nets
        set row_y [expr {$name eq "upper" ? $upper_y : $lower_y}]
        set bottom [expr {$row_y - [dict get $device w]}]

        # Place the device with its diffusion top at the row's height
        box 0 0 0 0
        getcell ${cell}_$kind child 0 0 parent [expr {round($x / 0.005)}] \
            [expr {round(($row_y - [dict get $device top]) / 0.005)}]
        set gates [dict get $device gates]
        set half_l [expr {[dict get $device l] / 2.0}]
        hausmag::paint_box li [expr {$x + [lindex $gates 0] - $half_l}] [expr {$row_y + 0.19}] \
            [expr {$x + [lindex $gates end] + $half_l}] [expr {$row_y + 0.36}]
        foreach gx $gates {
            set cx [expr {$x + $gx}]
            set y [dict get $track $gate]
            hausmag::track_stub $cx [expr {$row_y + 0.19}] [expr {$y + $rail}] $y
            dict lappend reach $gate $cx
        }

        # Run each source and drain strip down to its track, or into the
        # ring's lower side for VSS
        foreach strip [dict get $device strips] net $nets {
            set cx [expr {$x + $strip}]
            if {$net eq "VSS"} {
                hausmag::paint_box li [expr {$cx - 0.085}] [lindex $ring_bottom 1] \
                    [expr {$cx + 0.085}] [expr {$bottom - 0.02}]
                continue
            }
            if {$net eq "R" && $name eq "lower"} {set net R_LOWER}
            set y [dict get $track $net]
            hausmag::track_stub $cx $y [expr {$bottom - 0.02}] $y
            dict lappend reach $net $cx
        }
    }

    # Draw the tracks on metal 1, each as long as its contacts need
    set bars [hausmag::track_bars $reach $track $rail]

    # Join the replica's gates and drain, both VDD, and below them FP's
    # gates and drains, both VCLAMP
    join_left [dict get $bars VDD_GATE] [dict get $bars VDD]
    join_left [dict get $bars VCLAMP_GATE] [dict get $bars VCLAMP]

    # Join R of both rows at the right end, past the last strip of S
    set upper_bar [dict get $bars R]
    set lower_bar [dict get $bars R_LOWER]
    set x2 [expr {max([lindex $upper_bar 2], [lindex $lower_bar 2]) + 0.6}]
    hausmag::paint_box m1 [expr {$x2 - 0.3}] [lindex $lower_bar 1] $x2 [lindex $upper_bar 3]
    hausmag::paint_box m1 [lindex $upper_bar 2] [lindex $upper_bar 1] $x2 [lindex $upper_bar 3]
    hausmag::paint_box m1 [lindex $lower_bar 2] [lindex $lower_bar 1] $x2 [lindex $lower_bar 3]

    # Label the ports, and R, the replica's source, for probing
    foreach {net bar} [list VDD VDD CB CB VCLAMP VCLAMP] {
        hausmag::port_box $net m1 {*}[dict get $bars $bar]
    }
    hausmag::paint_box m1 {*}$ring_bottom
    hausmag::port_box VSS m1 {*}$ring_bottom
    lassign [dict get $bars R] x1 y1 x2 y2
    box [hausmag::snap $x1]um [hausmag::snap $y1]um [hausmag::snap $x2]um [hausmag::snap $y2]um
    label R c m1
}

puts "hm_clamp_bias bbox: [dict get $ring bbox]"

# Save the cells and the GDS
cd $out/mag
foreach name [list ${cell}_ring ${cell}_ra ${cell}_rb ${cell}_fp ${cell}_s $cell] {
    load $name
    save $name
}
gds write $out/gds/hm_clamp_bias.gds
quit -noprompt
