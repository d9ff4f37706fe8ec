# Stretcher layout

set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {common guard_ring mirror switched_cell} {
    source [file join $root hausmag $file.tcl]
}
set out [file join $root build]
# Work in an empty folder, so that no cell saved by an earlier run is read back
file delete -force $out/stretcher
file mkdir $out/stretcher $out/gds
cd $out/stretcher

namespace import hausmag::hwire hausmag::vwire hausmag::centre_x hausmag::centre_y

# Read a box
proc part_height {part} {lassign [dict get $part bbox] - y1 - y2; expr {$y2 - $y1}}
proc port_of {part net} {dict get $part ports $net}
proc bar_x {part net} {centre_x [port_of $part $net]}
proc bar_y {part net} {centre_y [port_of $part $net]}
proc box_um {} {lmap value [box values] {hausmag::snap [expr {$value * 0.005}]}}

# Read a cell that another script built, with its bounding box and the
# boxes of its port labels. The cell comes from its GDS, since the kit's
# devices read back from saved .mag files fail Magic's rules.
proc built_part {cell} {
    global out
    gds read [file join $out gds $cell.gds]
    load $cell -silent
    select top cell
    set bbox [box_um]
    select clear
    set ports [dict create]
    set index [port first]
    while {$index ne "" && $index >= 0} {
        set name [port $index name]
        findlabel $name
        dict set ports $name [box_um]
        set next [port $index next]
        if {$next eq "" || $next == $index} break
        set index $next
    }
    return [dict create cell $cell bbox $bbox ports $ports]
}

# Draw the stretcher's own parts: the mirror with two units that feed the
# PMOS bias, the PMOS bias of the comparator and the clamp, and the I_st
# switched cell
set mirror [hausmag::mirror -cell stretcher_mirror -device nfet_01v8_lvt -w 2 -l 20 -series 7 \
    -units {IBIAS 1 PB 2 F 4 ST 1} -diode IBIAS -dummies 1 -source VSS]
set pbias [hausmag::mirror -cell stretcher_pbias -device pfet_01v8_lvt -w 0.42 -l 20 -series 2 \
    -units {PB 2 CB 1 VCLAMP 1} -diode PB -dummies 1]
set switch_st [hausmag::switched_cell -cell hm_switch_st -w 0.84 -l 0.35 -cap_slices 4 -units 1]
foreach name {mirror pbias} {
    puts "stretcher $name rows: [dict get [set $name] order]"
}

# Read the cells that their own scripts built
set array [built_part hm_cap_array]
set comparator [built_part hm_comparator]
set switch_f [built_part hm_switch]
set precharge [built_part hm_precharge]
set clamp [built_part hm_clamp_bias]
set row [built_part hm_digital_row]

# The trim capacitor of V_st, one MIM unit of the kit's cap_mim_m3_1 of
# side trim_side. It brings V_st's loading to 1:4 with V_f's (18 fF by the
# extracted wiring) and takes up the rest of the factor's measured shift
# (README, Stretcher).
set trim_side 5.1
hausmag::in_cell stretcher_trim {
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w $trim_side l $trim_side nx 1 ny 1]]
}

load stretcher -silent

# Place the parts. The mirror lies along the bottom and the array above its
# left end, turned so that its leads face the hub on its right. The hub
# holds the switched cells and the precharge switches, each next to the
# node that it serves, and the comparator stands right of the hub with in+
# level with C_f's lead. The PMOS bias sits between the mirror's bars and
# the comparator, the clamp's bias stands upright right of the mirror,
# under the comparator, and the digital row lies above the hub, turned over
# so that its outputs face down.
set mirror [hausmag::place_at $mirror 0 0 0]
set array_y [expr {[part_height $mirror] + 2.0}]
set array [hausmag::place_at $array 90v 0 $array_y]
set hub_x [expr {[lindex [dict get $array bbox] 2] + 1.0}]
set vf_y [bar_y $array F]
set vst_y [bar_y $array ST]
set comparator_x [expr {$hub_x + 45.0}]
set comparator_y [hausmag::snap [expr {$vf_y - ([bar_y $comparator INP] - [lindex [dict get $comparator bbox] 1])}]]
set comparator [hausmag::place_at $comparator h $comparator_x $comparator_y]
set pbias_x [hausmag::snap [expr {[bar_x $mirror PB] - ([bar_x $pbias PB] - [lindex [dict get $pbias bbox] 0])}]]
set pbias [hausmag::place_at $pbias 0 $pbias_x [expr {$array_y + 9.0}]]
set switch_st [hausmag::place_at $switch_st 0 [expr {$hub_x + 1.0}] [expr {$vst_y + 3.0}]]
set precharge_y [hausmag::snap [expr {$vf_y - 0.5 - [part_height $precharge]}]]
set precharge [hausmag::place_at $precharge 0 [expr {$hub_x + 3.9}] $precharge_y]
set switch_f [hausmag::place_at $switch_f 0 [expr {$hub_x + 6.0}] [expr {$vf_y + 3.0}]]
set clamp [hausmag::place_at $clamp 90 [expr {[lindex [dict get $mirror bbox] 2] + 4.0}] 1.0]
set row_x [hausmag::snap [expr {[bar_x $switch_f EN] - ([bar_x $row EN_F] - [lindex [dict get $row bbox] 0])}]]
set row_y [expr {[lindex [dict get $comparator bbox] 3] + 2.2}]
set row [hausmag::place_at $row v $row_x $row_y]

# Routes run on metal 2 across and metal 3 up and down. Every part's ports
# are metal 1 bars or metal 2 pads inside it, reached with via stacks.
proc stack {x y from to} {hausmag::via_stack $x $y $from $to}
proc left_of {part net} {lindex [port_of $part $net] 0}
proc right_of {part net} {lindex [port_of $part $net] 2}
proc top_of {part} {lindex [dict get $part bbox] 3}
proc bottom_of {part} {lindex [dict get $part bbox] 1}

# Bring the array's leads out of its ring on metal 4, past the capacitors
set lead_x [expr {$hub_x + 0.3}]
foreach net {F ST} {
    set box [port_of $array $net]
    hausmag::paint_box m4 [lindex $box 0] [lindex $box 1] [expr {$lead_x + 0.25}] [lindex $box 3]
    stack $lead_x [centre_y $box] m2 m4
}

# Run V_f straight across the hub to the comparator's in+
hwire m2 $vf_y $lead_x [right_of $comparator INP]

# Run V_st across below the comparator, then up its edge to in-
set vst_x [expr {$comparator_x - 1.1}]
set inn_y [bar_y $comparator INN]
hwire m2 $vst_y $lead_x $vst_x
vwire m3 $vst_x $vst_y $inn_y
stack $vst_x $vst_y m2 m3
stack $vst_x $inn_y m2 m3
hwire m2 $inn_y $vst_x [right_of $comparator INN]

# Join each switched cell's CAP and the precharge switches to their nodes.
# One lane takes the I_f cell down to V_f, and another V_f down to the
# precharge switches' F pad on their right edge, clear of their ST join.
set x [expr {[right_of $switch_f CAP] - 0.3}]
set y [bar_y $switch_f CAP]
stack $x $y m1 m3
vwire m3 $x $vf_y $y
stack $x $vf_y m2 m3
set x [expr {[right_of $precharge F] + 0.6}]
set y1 [bar_y $precharge F]
vwire m3 $x $y1 $vf_y
stack $x $vf_y m2 m3
stack $x $y1 m2 m3
hwire m2 $y1 [left_of $precharge F] $x
set x [expr {[right_of $switch_st CAP] - 0.4}]
set y [bar_y $switch_st CAP]
stack $x $y m1 m2
hwire m2 $y $x $vst_x
stack $vst_x $y m2 m3
set y [bar_y $precharge ST]
hwire m2 $y [left_of $precharge ST] $vst_x
stack $vst_x $y m2 m3

# Place the trim capacitor right of the I_st cell, under V_st's line. Its
# top plate joins V_st's lane up to in- on metal 4, and its bottom plate
# reaches the comparator's ring, on VSS, through via2 and metal 2.
set trim_x 110.0
set trim_y [expr {$vst_y - 3.0}]
box 0 0 0 0
getcell stretcher_trim child 0 0 parent [expr {round($trim_x / 0.005)}] [expr {round($trim_y / 0.005)}]
set capm_east [expr {$trim_x + $trim_side / 2.0 - 0.73}]
set half [expr {$trim_side / 2.0}]
set strap_y [expr {[bottom_of $comparator] + 0.25}]
hausmag::paint_box via2 [expr {$capm_east + 0.15}] [expr {$trim_y - $half + 0.5}] \
    [expr {$capm_east + 1.1}] [expr {$trim_y + $half - 0.5}]
hausmag::paint_box m2 [expr {$capm_east + 0.1}] [expr {$strap_y - 0.2}] \
    [expr {$capm_east + 1.15}] [expr {$trim_y + $half - 0.45}]
set ring_x [expr {$comparator_x + 0.25}]
hwire m2 $strap_y [expr {$capm_east + 0.1}] [expr {$ring_x + 0.2}] 0.4
stack $ring_x $strap_y m1 m2
set y [expr {$vst_y + 1.5}]
vwire m4 $trim_x $trim_y [expr {$y + 0.2}]
hwire m4 $y $trim_x $vst_x 0.4
stack $vst_x $y m3 m4

# Bring the sinks from the mirror's bars to the switched cells, I_f's up
# the hub's left edge
set sink_f_x [expr {$hub_x + 1.15}]
set sink_st_x [expr {[left_of $switch_st SINK] + 0.35}]
foreach {net cell x line_y stack_y} [list F $switch_f $sink_f_x [expr {$array_y + 0.6}] 28.9 \
        ST $switch_st $sink_st_x [expr {$array_y + 2.1}] 27.9] {
    set bar [bar_x $mirror $net]
    stack $bar $stack_y m1 m3
    vwire m3 $bar $stack_y $line_y
    stack $bar $line_y m2 m3
    hwire m2 $line_y $bar $x
    stack $x $line_y m2 m3
    set y [bar_y $cell SINK]
    vwire m3 $x $line_y $y
    if {$net eq "ST"} {
        stack $x $y m1 m3
    } else {
        set bar_end [expr {[left_of $switch_f SINK] + 0.35}]
        stack $x $y m2 m3
        hwire m2 $y $x $bar_end
        stack $bar_end $y m1 m2
    }
}

# Feed the PMOS bias from the mirror's PB units
set x [bar_x $mirror PB]
set y1 29.9
set y2 [expr {[lindex [port_of $pbias PB] 1] + 0.4}]
stack $x $y1 m1 m3
vwire m3 $x $y1 $y2
stack $x $y2 m1 m3

# Feed the comparator's bias from the PMOS bias, around the comparator's edge
set right [expr {[lindex [dict get $comparator bbox] 2] + 1.0}]
set x [bar_x $pbias CB]
set cb_line_y [expr {[lindex [port_of $pbias CB] 3] - 0.45}]
set y $cb_line_y
set ibias_y [bar_y $comparator IBIAS]
stack $x $y m1 m2
hwire m2 $y $x $right
stack $right $y m2 m3
vwire m3 $right $y $ibias_y
stack $right $ibias_y m2 m3
hwire m2 $ibias_y [left_of $comparator IBIAS] $right

# Tap CB for the clamp's bias, down from that line just right of the
# clamp's bias, clear of its VCLAMP lane, and in on metal 2
set x [expr {[lindex [dict get $clamp bbox] 2] + 0.6}]
set cb_y [bar_y $clamp CB]
stack $x $y m2 m3
vwire m3 $x $cb_y $y
stack $x $cb_y m2 m3
hwire m2 $cb_y [bar_x $clamp CB] $x
stack [bar_x $clamp CB] $cb_y m1 m2

# Take VCLAMP over the PMOS bias, left to the hub's lane up to both
# switched cells and right to the clamp's bias
set x [bar_x $pbias VCLAMP]
set y1 [expr {[lindex [port_of $pbias VCLAMP] 1] + 0.6}]
set line_y [expr {([top_of $pbias] + [bottom_of $comparator]) / 2.0}]
set lane_x [bar_x $switch_st VCLAMP]
set clamp_x [bar_x $clamp VCLAMP]
stack $x $y1 m1 m3
vwire m3 $x $y1 $line_y
stack $x $line_y m2 m3
hwire m2 $line_y $lane_x $clamp_x
stack $clamp_x $line_y m2 m3
vwire m3 $clamp_x [bar_y $clamp VCLAMP] $line_y
stack $clamp_x [bar_y $clamp VCLAMP] m1 m3
set top_y [bar_y $switch_f VCLAMP]
stack $lane_x $line_y m2 m3
vwire m3 $lane_x $line_y $top_y
stack $lane_x [bar_y $switch_st VCLAMP] m1 m3
stack $lane_x $top_y m2 m3
set x [expr {[left_of $switch_f VCLAMP] + 0.4}]
hwire m2 $top_y $lane_x $x
stack $x $top_y m1 m2

# Drive the switched cells from the digital row. TF comes down from the
# top edge to the row alone, EN_F goes straight down from the row to the
# I_f cell's EN, and the other lines jog on metal 2 in the gap above the
# comparator.
set row_bottom [bottom_of $row]
set jog_tst_b [expr {$row_bottom - 1.8}]
set jog_en_f_b [expr {$row_bottom - 1.2}]
set jog_tst [expr {$row_bottom - 0.6}]
set block_top [expr {[top_of $row] + 2.0}]
set x [bar_x $row TF]
vwire m3 $x $block_top [bar_y $row TF]
stack $x [bar_y $row TF] m2 m3
set tf_pin [list [expr {$x - 0.2}] [expr {$block_top - 0.5}] [expr {$x + 0.2}] $block_top]
set x [bar_x $row EN_F]
vwire m3 $x [bar_y $row EN_F] [bar_y $switch_f EN]
stack $x [bar_y $row EN_F] m2 m3
stack $x [bar_y $switch_f EN] m1 m3

proc drop {from_x from_y jog_y lane_x to_y to_x {to_layer m1}} {
    vwire m3 $from_x $from_y $jog_y
    stack $from_x $from_y m2 m3
    stack $from_x $jog_y m2 m3
    hwire m2 $jog_y $from_x $lane_x
    stack $lane_x $jog_y m2 m3
    vwire m3 $lane_x $jog_y $to_y
    if {$to_x eq ""} {
        stack $lane_x $to_y m1 m3
    } else {
        stack $lane_x $to_y m2 m3
        hwire m2 $to_y $lane_x $to_x
        if {$to_layer eq "m1"} {stack $to_x $to_y m1 m2}
    }
}
set en_f_b_x [expr {[right_of $switch_f EN_B] - 0.3}]
drop [bar_x $row EN_F_B] [bar_y $row EN_F_B] $jog_en_f_b $en_f_b_x [bar_y $switch_f EN_B] ""
set lane_tst_b [expr {$vst_x - 1.6}]
set lane_tst [expr {$vst_x - 0.8}]
drop [bar_x $row TST_B] [bar_y $row TST_B] $jog_tst_b $lane_tst_b [bar_y $switch_st EN_B] \
    [expr {[right_of $switch_st EN_B] - 0.25}]

# TST leaves the row's upper side for the top edge, and its branch to the
# I_st cell's EN runs round the row's right end
set x [bar_x $row TST]
set y [bar_y $row TST]
vwire m3 $x $y $block_top
stack $x $y m2 m3
set tst_pin [list [expr {$x - 0.2}] [expr {$block_top - 0.5}] [expr {$x + 0.2}] $block_top]
set round_x [expr {[lindex [dict get $row bbox] 2] + 0.6}]
hwire m2 $y $x $round_x
drop $round_x $y $jog_tst $lane_tst [bar_y $switch_st EN] [expr {[right_of $switch_st EN] - 0.3}]

# PRE comes down from the top edge, and PRE_B goes down the hub to the
# precharge switches
set x [bar_x $row PRE]
vwire m3 $x [bar_y $row PRE] $block_top
stack $x [bar_y $row PRE] m2 m3
set pre_pin [list [expr {$x - 0.2}] [expr {$block_top - 0.5}] [expr {$x + 0.2}] $block_top]

# PRE also drives the precharge switches' injection dummies. It leaves its
# line above the row on metal 4, which nothing else in the hub uses, and
# comes down to their pad on the top edge.
set y [expr {[top_of $row] + 1.2}]
set pre_x [bar_x $precharge PRE]
set pre_y [bar_y $precharge PRE]
stack $x $y m3 m4
hwire m4 $y $x [expr {$pre_x + 0.2}] 0.4
vwire m4 $pre_x $pre_y [expr {$y + 0.2}]
stack $pre_x $pre_y m2 m4
set lane_pre_b [expr {[left_of $switch_f VSS] - 0.45}]
drop [bar_x $row PRE_B] [bar_y $row PRE_B] $jog_en_f_b $lane_pre_b [bar_y $precharge PRE_B] \
    [expr {[left_of $precharge PRE_B] + 0.6}] m2

# CMP goes round the comparator's right side and over the row to its pad
set cmp_x [expr {$right + 1.0}]
set cmp_y [expr {[top_of $row] + 0.8}]
set y [bar_y $comparator CMP]
hwire m2 $y [left_of $comparator CMP] $cmp_x
stack $cmp_x $y m2 m3
vwire m3 $cmp_x $y $cmp_y
stack $cmp_x $cmp_y m2 m3
set x [bar_x $row CMP]
hwire m2 $cmp_y $x $cmp_x
stack $x $cmp_y m2 m3
vwire m3 $x $cmp_y [bar_y $row CMP]
stack $x [bar_y $row CMP] m2 m3

# Bring IBIAS from the mirror's diode to the right edge
set edge [expr {$right + 3.0}]
set x [bar_x $mirror IBIAS]
set ibias_y 2.0
stack $x $ibias_y m1 m2
hwire m2 $ibias_y $x $edge
set ibias_pin [list [expr {$edge - 0.5}] [expr {$ibias_y - 0.15}] $edge [expr {$ibias_y + 0.15}]]

# Feed VDD: a trunk up the right edge joins the PMOS bias and the
# comparator, and a lane from the comparator's top edge down the hub serves
# the digital row, the switched cells and the precharge switches' ring. The
# PMOS bias joins the trunk from its ring's right side, above the clamp's
# bias and below the CB line.
set vdd_x [expr {$right + 2.0}]
set y [hausmag::snap [expr {([top_of $clamp] + $cb_line_y) / 2.0}]]
set x [expr {[right_of $pbias VDD] - 0.25}]
stack $x $y m1 m2
hwire m2 $y $x $vdd_x
stack $vdd_x $y m2 m3
set rail_y [bar_y $row VDD]
vwire m3 $vdd_x $y $block_top 0.8

# Tap that line for the clamp's bias, whose replica hangs from VDD
set x [bar_x $clamp VDD]
stack $x $y m2 m3
vwire m3 $x [bar_y $clamp VDD] $y
stack $x [bar_y $clamp VDD] m1 m3
set y [bar_y $comparator VDD]
set x [expr {[right_of $comparator VDD] - 0.3}]
stack $x $y m1 m2
hwire m2 $y $x $vdd_x
stack $vdd_x $y m2 m3
set vdd_pin [list [expr {$vdd_x - 0.4}] [expr {$block_top - 0.5}] [expr {$vdd_x + 0.4}] $block_top]
# The lane lands on the digital row's VDD rail just inside its ring, and
# on the I_f cell's VDD bar below
set lane_vdd [expr {[lindex [dict get $row bbox] 0] + 1.08}]
stack $lane_vdd $rail_y m1 m3
set x [expr {[left_of $comparator VDD] + 0.3}]
stack $x $y m1 m2
hwire m2 $y $lane_vdd $x
stack $lane_vdd $y m2 m3
vwire m3 $lane_vdd $rail_y [expr {[top_of $precharge] - 0.5}]
stack $lane_vdd [bar_y $switch_f VDD] m1 m3
stack $lane_vdd [expr {[top_of $precharge] - 0.5}] m1 m3
set x [expr {[right_of $switch_st VDD] - 0.5}]
set y [bar_y $switch_st VDD]
set ring_y [expr {[bottom_of $precharge] + 0.45}]
stack $x $y m1 m2
vwire m2 $x $y $ring_y 0.37
stack $x $ring_y m1 m2

# Tie the ptap rings to the mirror's ring, which carries VSS, on metal 1
proc strap {x1 y1 x2 y2} {hausmag::paint_box m1 $x1 $y1 $x2 $y2}
set mirror_top [top_of $mirror]
foreach x {2.0 40.0 76.0} {
    strap $x [expr {$mirror_top - 0.5}] [expr {$x + 0.5}] [expr {$array_y + 0.5}]
}
set y [expr {[bottom_of $clamp] + 0.25}]
strap [expr {[lindex [dict get $mirror bbox] 2] - 0.5}] $y [expr {[lindex [dict get $clamp bbox] 0] + 0.5}] [expr {$y + 0.5}]
set array_right [lindex [dict get $array bbox] 2]
foreach cell [list $switch_st $switch_f] {
    set y [expr {[bottom_of $cell] + 0.1}]
    strap [expr {$array_right - 0.5}] $y [expr {[lindex [dict get $cell bbox] 0] + 0.5}] [expr {$y + 0.4}]
}
set x [expr {[lindex [dict get $mirror bbox] 2] + 1.5}]
strap [expr {$x - 2.0}] [expr {$mirror_top - 0.5}] [expr {$x + 0.5}] $mirror_top
strap $x [expr {$mirror_top - 0.5}] [expr {$x + 0.5}] [expr {[bottom_of $comparator] + 0.6}]
strap [expr {$x - 0.5}] [expr {[bottom_of $comparator] + 0.1}] [expr {$x + 2.5}] [expr {[bottom_of $comparator] + 0.6}]

# Join the digital row's ring to the I_f cell's ring with a lane on metal 3,
# midway between the row's PRE_B and EN_F pads
set x [hausmag::snap [expr {([right_of $row PRE_B] + [left_of $row EN_F]) / 2.0}]]
set y1 [expr {[top_of $switch_f] - 0.25}]
set y2 [expr {$row_bottom + 0.35}]
stack $x $y1 m1 m3
vwire m3 $x $y1 $y2
stack $x $y2 m1 m3

# Label the ports: PRE, TF, TST and VDD on the top edge, IBIAS on the
# right and VSS along the mirror's ring at the bottom
set vss_pin [port_of $mirror VSS]
foreach {net layer box} [list PRE m3 $pre_pin TF m3 $tf_pin TST m3 $tst_pin VDD m3 $vdd_pin \
        IBIAS m2 $ibias_pin VSS m1 $vss_pin] {
    hausmag::paint_box $layer {*}$box
    hausmag::port_box $net $layer {*}$box
}

foreach name {mirror array comparator pbias switch_f switch_st precharge clamp row} {
    puts "stretcher $name bbox: [dict get [set $name] bbox]"
}

# Write the GDS
select top cell
puts "stretcher bbox: [box_um]"
select clear
gds write $out/gds/stretcher.gds
quit -noprompt
