# Digital row layout

set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {common guard_ring} {
    source [file join $root hausmag $file.tcl]
}
set out [file join $root build]
file mkdir $out/mag $out/gds

set cell hm_digital_row
set library sky130_fd_sc_hd

# List the kit cells from left to right, each as instance, cell and width in
# um. The tap sits just left of the flip-flop, near the middle of the row, so
# its n-well contact reaches every cell well within the kit's 15 um.
set row {
    xpre    inv_1         1.38
    xreset  nor2_1        1.38
    xtf     inv_1         1.38
    xen_f   nor2_1        1.38
    xen_f_b inv_1         1.38
    xtap    tapvpwrvgnd_1 0.46
    xflop   dfrtn_1       9.2
    xtst    inv_1         1.38
}
set row_height 2.72

# Give each kit cell's contacts in um from its origin, on the kit's pin
# shapes. The outputs are taken at 1.8 um, low enough for the reset line to
# pass above them, and an inverter's Y can also be taken level with its A.
set pins {
    inv_1   {A {0.445 1.19} Y {0.905 1.8} Y_lower {0.935 1.19}}
    nor2_1  {A {1.15 1.19} B {0.23 1.19} Y {0.26 1.8}}
    dfrtn_1 {CLK_N {0.24 1.18} Q {8.965 0.51}}
}

# Size the ring and the pads. The ring's p+ implant, 0.125 um around its
# tap, keeps the kit's 0.38 um from the cells' p+ implant, which reaches
# 0.19 um above the row. Below the row it may meet the cells' n+ implant.
set row_width 0.0
foreach {- - width} $row {set row_width [expr {$row_width + $width}]}
set row_width [hausmag::snap $row_width]
set ring_width 0.41
set ring_side 0.51
set ring_inner [list -$ring_side -0.33 [expr {$row_width + $ring_side}] 3.42]
set pad_side 0.6

# Paint a box, and an mcon with its metal 1 landing at a point
proc box_um {layer x1 y1 x2 y2} {
    hausmag::paint_box $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}
proc mcon_at {x y} {
    box_um m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    box_um mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Draw the ring in a cell of its own
lassign $ring_inner x1 y1 x2 y2
set spacing 0.3
set ring [hausmag::guard_ring -cell ${cell}_ring -kind ptap -net VSS -width $ring_width \
    -spacing $spacing -box [list [expr {$x1 + $spacing}] [expr {$y1 + $spacing}] \
    [expr {$x2 - $spacing}] [expr {$y2 - $spacing}]]]
if {[dict get $ring inner] ne [lmap value $ring_inner {hausmag::snap $value}]} {
    error "$cell: the ring's inner edge [dict get $ring inner] is not $ring_inner"
}

# Place the kit cells abutted on the hd site
load $cell -silent
hausmag::place ${cell}_ring
set x 0.0
set origin [dict create]
foreach {instance name width} $row {
    box 0 0 0 0
    getcell ${library}__$name 0 child 0 0 parent [hausmag::snap $x]um 0um
    identify $instance
    dict set origin $instance [list $x $name]
    set x [expr {$x + $width}]
}
puts "$cell row: [dict keys $origin], [format %.2f $row_width] um wide"

# Find a pin of a placed kit cell, in um
proc pin {instance name} {
    global origin pins
    lassign [dict get $origin $instance] x0 cell
    lassign [dict get $pins $cell $name] x y
    list [expr {$x0 + $x}] $y
}

# Tie D to the power rail on li, across the 0.19 um gap above its column
lassign [dict get $origin xflop] flop_x
box_um li [expr {$flop_x + 1.355}] 2.44 [expr {$flop_x + 1.68}] 2.64

# Drop contacts on every pin that is routed
foreach {instance name} {
    xpre A xpre Y xreset A xreset B xreset Y xtf A xtf Y_lower
    xen_f A xen_f B xen_f Y xen_f_b A xen_f_b Y xflop CLK_N xflop Q
    xtst A xtst Y
} {
    mcon_at {*}[pin $instance $name]
}

# Paint metal 2 for a net and keep its box for the pad check
set metal2 {}
proc m2_box {net x1 y1 x2 y2} {
    global metal2
    box_um m2 $x1 $y1 $x2 $y2
    lappend metal2 $net [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}
proc via_m2 {net x y} {
    hausmag::via_stack $x $y m1 m2
    set half $hausmag::stack_pad(m2,down)
    m2_box $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Join PRE from the inverter to the NOR gate's B on metal 1
lassign [pin xpre A] pre_x pre_y
lassign [pin xreset B] b_x
box_um m1 [expr {$pre_x - 0.145}] [expr {$pre_y - 0.115}] [expr {$b_x + 0.145}] [expr {$pre_y + 0.115}]

# Carry PRE on to the enable gate's A on a metal 1 track just above the
# ground rail, below every contact of the cells that it passes
lassign {0.38 0.6} low_y1 low_y2
lassign [pin xen_f A] en_pre_x
foreach x [list $pre_x $en_pre_x] {
    box_um m1 [expr {$x - 0.145}] $low_y1 [expr {$x + 0.145}] [expr {$pre_y + 0.115}]
}
box_um m1 [expr {$pre_x - 0.145}] $low_y1 [expr {$en_pre_x + 0.145}] $low_y2

# Join TF_B from its inverter's lower column to the enable gate's B
lassign [pin xtf Y_lower] tf_b_x tf_b_y
lassign [pin xen_f B] en_tf_b_x
box_um m1 [expr {$tf_b_x - 0.145}] [expr {$tf_b_y - 0.115}] [expr {$en_tf_b_x + 0.145}] [expr {$tf_b_y + 0.115}]

# Join EN_F from the enable gate over its A to the inverter of EN_F_B
lassign [pin xen_f Y] en_f_x en_f_y
lassign [pin xen_f_b A] en_f_b_a_x en_f_b_a_y
box_um m1 [expr {$en_f_x - 0.145}] [expr {$en_f_y - 0.115}] [expr {$en_f_b_a_x + 0.145}] [expr {$en_f_y + 0.115}]
box_um m1 [expr {$en_f_b_a_x - 0.145}] [expr {$en_f_b_a_y - 0.115}] [expr {$en_f_b_a_x + 0.145}] [expr {$en_f_y + 0.115}]

# Run the reset line on metal 1 above the flip-flop's inner straps, in the
# 0.495 um between them and the power rail, then down onto RESET_B's own
# metal 1. The line keeps exactly 0.14 um to both.
lassign [pin xreset Y] reset_x reset_y
set reset_x2 [expr {$flop_x + 7.335}]
box_um m1 [expr {$reset_x - 0.145}] [expr {$reset_y - 0.115}] [expr {$reset_x + 0.145}] 2.34
box_um m1 [expr {$reset_x - 0.145}] 2.125 $reset_x2 2.34
box_um m1 [expr {$flop_x + 7.045}] 1.2 $reset_x2 2.34

# Join TST from Q up its column and across to the output inverter
lassign [pin xflop Q] q_x q_y
lassign [pin xtst A] tst_a_x tst_a_y
box_um m1 [expr {$q_x - 0.145}] [expr {$q_y - 0.115}] [expr {$q_x + 0.145}] [expr {$tst_a_y + 0.115}]
box_um m1 [expr {$q_x - 0.145}] [expr {$tst_a_y - 0.115}] [expr {$tst_a_x + 0.145}] [expr {$tst_a_y + 0.115}]

# Carry TF on metal 2 from its inverter over the enable cells and the tap
# to CLK_N
lassign [pin xtf A] tf_a_x tf_a_y
lassign [pin xflop CLK_N] clk_x clk_y
via_m2 TF $tf_a_x $tf_a_y
via_m2 TF $clk_x $clk_y
m2_box TF $tf_a_x [expr {$tf_a_y - 0.15}] $clk_x [expr {$tf_a_y + 0.15}]

# List each pad's net, its via on the row, and the side that it leaves by
set top_pad_y [lindex $ring_inner 3]
set bottom_pad_y [lindex $ring_inner 1]
set pads [list \
    PRE    [pin xpre A]              bottom \
    CMP    [pin xreset A]            bottom \
    TF     [list $clk_x $clk_y]      bottom \
    TST    [list $q_x 0.62]          bottom \
    PRE_B  [pin xpre Y]              top \
    EN_F   [pin xen_f Y]             top \
    EN_F_B [pin xen_f_b Y]           top \
    TST_B  [pin xtst Y]              top]

# Bring each net up to metal 2 and run it straight over the ring to its pad
set half [expr {$pad_side / 2.0}]
set port_boxes [dict create]
foreach {net via side} $pads {
    lassign $via vx vy
    if {$net ne "TF"} {via_m2 $net $vx $vy}
    if {$side eq "top"} {
        set pad [list [expr {$vx - $half}] $top_pad_y [expr {$vx + $half}] [expr {$top_pad_y + $pad_side}]]
        m2_box $net [expr {$vx - 0.15}] $vy [expr {$vx + 0.15}] $top_pad_y
    } else {
        set pad [list [expr {$vx - $half}] [expr {$bottom_pad_y - $pad_side}] [expr {$vx + $half}] $bottom_pad_y]
        m2_box $net [expr {$vx - 0.15}] $bottom_pad_y [expr {$vx + 0.15}] $vy
    }
    m2_box $net {*}$pad
    dict set port_boxes $net $pad
}

# Join the ground rail to the ring's bottom side, and cover the power rail
set ring_bottom [lindex [dict get $ring sides] 0]
box_um m1 0 [lindex $ring_inner 1] $row_width -0.24
box_um m1 0 2.48 $row_width 2.96
dict set port_boxes VDD [list 0 2.48 $row_width 2.96]
dict set port_boxes VSS $ring_bottom

# Check that every pad keeps its clearance from the other nets' metal 2
set clearance 1.35
foreach {net - -} $pads {
    lassign [dict get $port_boxes $net] px1 py1 px2 py2
    foreach {other shape} $metal2 {
        if {$other eq $net} continue
        lassign $shape ox1 oy1 ox2 oy2
        set dx [expr {max(0.0, max($ox1 - $px2, $px1 - $ox2))}]
        set dy [expr {max(0.0, max($oy1 - $py2, $py1 - $oy2))}]
        if {hypot($dx, $dy) < $clearance - 1e-6} {
            error [format "$cell: pad $net is %.3f um from metal 2 of $other, under $clearance um" \
                [expr {hypot($dx, $dy)}]]
        }
    }
}

# Label the ports in their order
set ports {VDD VSS PRE TF CMP TST PRE_B EN_F EN_F_B TST_B}
foreach net $ports {
    set layer [expr {$net in {VDD VSS} ? "m1" : "m2"}]
    hausmag::port_box $net $layer {*}[dict get $port_boxes $net]
}

# Report the bounding box and each port's centre from its lower left corner
select top cell
set bbox [lmap value [box values] {hausmag::snap [expr {$value * 0.005}]}]
select clear
lassign $bbox bx1 by1 bx2 by2
puts [format "$cell bbox: $bbox, %.2f by %.2f um" [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
foreach net $ports {
    lassign [dict get $port_boxes $net] px1 py1 px2 py2
    puts [format "$cell port %-6s centre (%.3f, %.3f) from the lower left corner" $net \
        [expr {($px1 + $px2) / 2.0 - $bx1}] [expr {($py1 + $py2) / 2.0 - $by1}]]
}

# Save the cells and the GDS
cd $out/mag
foreach name [list ${cell}_ring $cell] {
    load $name
    save $name
}
gds write $out/gds/$cell.gds
quit -noprompt
