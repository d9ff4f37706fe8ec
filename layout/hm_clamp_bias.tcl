# Clamp bias of the switched cells
#
# VCLAMP, the gate of the drain clamps in both switched cells, is taken
# from a replica of the I_f cell's main switch rather than from VSS, so that
# the clamp level follows the sink's drain in normal operation: V(TF) less
# the main switch's V_GS (architecture, Out-of-range T_f).
#
#   RA, RB  replica: two nfet_01v8 of W = 0.42 um, L = 12 um in series, gates
#           and drain on VDD, source on R. They carry 12.5 nA at a current
#           density far above the main switch's, so R sits below the sink's
#           drain by U_T ln of that ratio and by the gap between the regular
#           and the low threshold nfet.
#   FP      an nfet_01v8_lvt of W = 1 um, L = 1 um, drain and gate on
#           VCLAMP, source on R, fed 12.5 nA from the PMOS bias. The clamp
#           fingers are nfet_01v8 of the same size at the same current, so
#           the clamp level sits at R less the regular nfet's threshold
#           over the low threshold one's.
#   S       two nfet_01v8_lvt of W = 2 um, L = 4 um on the comparator's CB,
#           like its tail units: 25 nA out of R, of which FP brings 12.5 nA
#           and the replica the rest.

set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {common guard_ring switched_cell} {
    source [file join $root hausmag $file.tcl]
}
set out [file join $root build]
file mkdir $out/mag $out/gds

set cell hm_clamp_bias

# Devices from left to right: kind, model, w, l, fingers, gate net and the
# net of each source or drain strip
set devices {
    ra nfet_01v8 0.42 12 1 VDD {VDD N1}
    rb nfet_01v8 0.42 12 1 VDD {N1 R}
    fp nfet_01v8_lvt 1 1 1 VCLAMP {VCLAMP R}
    s nfet_01v8_lvt 2 4 2 CB {VSS R VSS}
}
# Gap after each device; 1 um between the regular and the low threshold
# devices keeps the low threshold implant clear of the regular gates
set gaps {ra 0.6 rb 1.0 fp 0.6 s 0}

# Tracks: gates above the row, sources and drains below, with every
# diffusion top at y = 0. FP's drain joins its gate on local interconnect.
set rail 0.3
set deepest 2.0
set track [dict create VDD_GATE 0.6 CB 0.6 VCLAMP 1.1 \
    N1 [expr {-$deepest - 0.55}] R [expr {-$deepest - 1.05}] VDD [expr {-$deepest - 1.55}]]

# Draw each device in a cell of its own and plan the row, which starts
# 1 um in from the ring to leave room for the replica's VDD join
set row {}
set x 1.0
foreach {kind model w l nf gate nets} $devices {
    hausmag::in_cell ${cell}_$kind {
        set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] [dict create \
            w $w l $l nf $nf guard 0 full_metal 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]]
        sky130::sky130_fd_pr__${model}_draw $parameters
    }
    set device [hausmag::switched_device $w $l $nf]
    set x [expr {$x + [dict get $device half]}]
    lappend row [list $kind $x $device $gate $nets]
    set x [expr {$x + [dict get $device half] + [dict get $gaps $kind]}]
}
set width $x

set content [list 0.0 [expr {[dict get $track VDD] - 0.3}] $width \
    [expr {[dict get $track VCLAMP] + $rail}]]
set ring [hausmag::guard_ring -cell ${cell}_ring -box $content -width 0.5 -spacing 0.3 \
    -kind ptap -net VSS]
set ring_bottom [lindex [dict get $ring sides] 0]

hausmag::in_cell $cell {
    hausmag::place ${cell}_ring
    set reach [dict create]
    foreach placed $row {
        lassign $placed kind x device gate nets
        set bottom [expr {-[dict get $device w]}]
        set gates [dict get $device gates]
        set name [expr {$gate eq "VDD" ? "VDD_GATE" : $gate}]
        foreach cx [hausmag::row_device ${cell}_$kind $x $device [dict get $track $name] $rail] {
            dict lappend reach $name $cx
        }

        foreach strip [dict get $device strips] net $nets {
            set cx [expr {$x + $strip}]
            if {$net eq "VCLAMP"} {
                # Tie the drain strip up to the gate contact on local interconnect
                hausmag::paint_box li [expr {$cx - 0.085}] [expr {$bottom + 0.055}] \
                    [expr {$cx + 0.085}] 0.36
                hausmag::paint_box li [expr {$cx - 0.085}] 0.19 [expr {$x + [lindex $gates 0]}] 0.36
                continue
            }
            if {$net eq "VSS"} {
                # Run the strip down into the ring's lower side
                hausmag::paint_box li [expr {$cx - 0.085}] [lindex $ring_bottom 1] \
                    [expr {$cx + 0.085}] [expr {$bottom - 0.02}]
                continue
            }
            set y [dict get $track $net]
            hausmag::track_stub $cx $y [expr {$bottom - 0.02}] $y
            dict lappend reach $net $cx
        }
    }

    # Draw the tracks on metal 1, each as long as its contacts need. The
    # replica's gates and drain are both VDD: their tracks join on metal 1
    # at the row's left end.
    set ports [hausmag::track_bars $reach $track $rail]
    set gate_bar [dict get $ports VDD_GATE]
    set drain_bar [dict get $ports VDD]
    set x1 [expr {min([lindex $gate_bar 0], [lindex $drain_bar 0]) - 0.6}]
    hausmag::paint_box m1 $x1 [lindex $drain_bar 1] [expr {$x1 + 0.3}] [lindex $gate_bar 3]
    hausmag::paint_box m1 $x1 [lindex $gate_bar 1] [lindex $gate_bar 0] [lindex $gate_bar 3]
    hausmag::paint_box m1 $x1 [lindex $drain_bar 1] [lindex $drain_bar 0] [lindex $drain_bar 3]
    dict unset ports VDD_GATE

    # Label the ports, and R, the replica's source, for probing
    foreach net {VDD CB VCLAMP} {
        hausmag::port_box $net m1 {*}[dict get $ports $net]
    }
    hausmag::paint_box m1 {*}$ring_bottom
    hausmag::port_box VSS m1 {*}$ring_bottom
    dict set ports VSS $ring_bottom
    lassign [dict get $ports R] x1 y1 x2 y2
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
