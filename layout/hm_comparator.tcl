# Comparator layout

set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {common guard_ring mirror pair} {
    source [file join $root hausmag $file.tcl]
}
set out [file join $root build]
file mkdir $out/mag $out/gds

namespace import hausmag::hwire hausmag::vwire hausmag::centre_x hausmag::centre_y

# Make a square box about a point
proc square {x y half} {
    list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw one kit device in a cell of its own and return it as a part whose
# bounding box is read back from Magic
proc kit_device {cell device parameters} {
    hausmag::in_cell $cell {
        sky130::sky130_fd_pr__${device}_draw [dict merge \
            [sky130::sky130_fd_pr__${device}_defaults] $parameters]
    }
    load $cell -silent
    select top cell
    set bbox [lmap value [box values] {hausmag::snap [expr {$value * 0.005}]}]
    select clear
    return [dict create cell $cell bbox $bbox ports {}]
}

# Place a kit device with its own origin at (x, y)
proc place_device {part x y} {
    lassign [dict get $part bbox] x1 y1
    hausmag::place_at $part 0 [hausmag::snap [expr {$x + $x1}]] [hausmag::snap [expr {$y + $y1}]]
}

# Cover a kit device's li column with a metal 1 bar from y1 to y2, with
# contacts only where the column's li runs, from c1 to c2
proc column_bar {x y1 y2 c1 c2} {
    hausmag::paint_box m1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    for {set y [expr {$c1 + 0.115}]} {$y + 0.115 <= $c2 + 1e-9} {set y [expr {$y + 0.36}]} {
        hausmag::paint_box mcon [expr {$x - 0.085}] [expr {$y - 0.085}] \
            [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# Draw the cascodes MCA and MCB as two pfet_01v8_lvt side by side in one
# ntap ring, gates joined below the channels. MCA's outer column is its
# drain LD and its inner column its source XA, and MCB mirrors it, so the
# sources sit in the middle. XA and XB reach above the devices at two
# heights for the jogs that the top cell routes, and LD and OUT1 reach
# below the gate strap.
namespace eval cascode {
    variable pitch 2.09
    variable column 0.645
    variable source_tops {XA 2.26 XB 1.71}
    variable drain_bottom -1.81
    variable strap_y -1.14
}

proc cascode_draw {cell} {
    set pitch $cascode::pitch
    set device [kit_device ${cell}_device pfet_01v8_lvt {
        w 2 l 1 nf 1 guard 0 topc 0 botc 1 full_metal 1 viasrc 0 viadrn 0 viagate 0
    }]
    set half [expr {$pitch / 2.0}]
    set outer [expr {$half + $cascode::column}]
    set inner [expr {$half - $cascode::column}]
    set content [list -1.85 -1.85 1.85 2.3]
    set ring [hausmag::guard_ring -cell ${cell}_ring -box $content -kind ntap -net VDD \
        -width 0.5 -spacing 0.3]

    set ports [hausmag::in_cell $cell {
        hausmag::place ${cell}_ring
        place_device $device [expr {-$half}] 0
        place_device $device $half 0

        # Run the sources up to their jog heights and the drains down past the strap
        set ports [dict create]
        foreach {net x} [list XA [expr {-$inner}] XB $inner] {
            set top [dict get $cascode::source_tops $net]
            column_bar $x -0.8 $top -0.8 1.2
            dict set ports $net [list [expr {$x - 0.16}] -0.8 [expr {$x + 0.16}] $top]
        }
        foreach {net x} [list LD [expr {-$outer}] OUT1 $outer] {
            column_bar $x $cascode::drain_bottom 1.2 -0.8 1.2
            dict set ports $net [list [expr {$x - 0.16}] $cascode::drain_bottom \
                [expr {$x + 0.16}] 1.2]
        }

        # Join the gates on li, with the PC pad in the middle
        set y $cascode::strap_y
        hausmag::paint_box li [expr {-$half - 0.5}] [expr {$y - 0.085}] \
            [expr {$half + 0.5}] [expr {$y + 0.085}]
        hausmag::via_stack 0 $y li m1
        dict set ports PC [square 0 $y 0.16]

        dict for {net box} $ports {hausmag::port_box $net m1 {*}$box}
        set side [dict get $ring ports VDD]
        hausmag::paint_box m1 {*}$side
        hausmag::port_box VDD m1 {*}$side
        dict set ports VDD $side
        set ports
    }]
    return [dict create cell $cell bbox [dict get $ring bbox] ports $ports]
}

# Draw the inverter's MIP or MIN in a ring of its own: the left column is
# the drain CMP, the right column the source, tied to the ring on li, and
# the gate OUT2 is contacted at gate_x
proc inverter_draw {cell device kind parameters content drain_y gate_x gate_y} {
    set part [kit_device ${cell}_device $device $parameters]
    set ring [hausmag::guard_ring -cell ${cell}_ring -box $content -kind $kind \
        -net [expr {$kind eq "ntap" ? "VDD" : "VSS"}] -width 0.5 -spacing 0.3]
    set net [lindex [dict keys [dict get $ring ports]] 0]
    lassign [dict get $ring inner] ring_x1 - ring_x2 -
    set column [expr {[lindex $content 2] - 0.145}]

    set ports [hausmag::in_cell $cell {
        hausmag::place ${cell}_ring
        place_device $part 0 0

        # Contact the drain and the gate, and run the source's li to the ring
        set drain_x [expr {-$column}]
        hausmag::via_stack $drain_x $drain_y li m1
        hausmag::via_stack $gate_x $gate_y li m1
        hausmag::paint_box li [expr {$column - 0.085}] [expr {$drain_y - 0.085}] \
            [expr {$ring_x2 + 0.25}] [expr {$drain_y + 0.085}]
        set ports [dict create CMP [square $drain_x $drain_y 0.16] OUT2 [square $gate_x $gate_y 0.16]]
        dict for {name box} $ports {hausmag::port_box $name m1 {*}$box}
        set side [dict get $ring ports $net]
        hausmag::paint_box m1 {*}$side
        hausmag::port_box $net m1 {*}$side
        dict set ports $net $side
        set ports
    }]
    return [dict create cell $cell bbox [dict get $ring bbox] ports $ports]
}

# Draw the band-limit capacitor CB: the kit's MIM with a metal 4 tab from
# the top plate to a stack down to metal 2, and a via 2 down from the bottom
# plate.
# The tab's metal 3 pad keeps the kit's 1.34 um from the MIM (capm.11).
proc cap_draw {cell} {
    set tab_x -0.7
    set tab_y 3.6
    set ground_x 1.9
    hausmag::in_cell $cell {
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
            [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 3.9 l 3.9}]
        hausmag::paint_box m4 [expr {$tab_x - 0.25}] 1.5 \
            [expr {$tab_x + 0.25}] [expr {$tab_y + 0.25}]
        hausmag::via_stack $tab_x $tab_y m2 m4
        hausmag::via_stack $ground_x 0 m2 m3
        set ports [dict create OUT1 [square $tab_x $tab_y 0.185] VSS [square $ground_x 0 0.185]]
        dict for {name box} $ports {hausmag::port_box $name m2 {*}$box}
    }
    return [dict create cell $cell bbox [list -2.88 -2.15 2.88 [expr {$tab_y + 0.25}]] ports $ports]
}

# Draw the primitives
set bias [hausmag::mirror -cell hm_comparator_bias -device nfet_01v8_lvt -w 2 -l 4 -series 1 \
    -units {IBIAS 1 S 8 PB 2 PC 1} -diode IBIAS -dummies 1]
set pmirror [hausmag::mirror -cell hm_comparator_pmirror -device pfet_01v8_lvt -w 0.42 -l 20 \
    -series 2 -units {PB 2 XA 6 XB 6 OUT2 2} -diode PB -dummies 1]
set pcdiode [hausmag::mirror -cell hm_comparator_pcdiode -device pfet_01v8_lvt -w 0.42 -l 20 \
    -series 1 -units {PC 1} -diode PC -dummies 1]
set pair [hausmag::pair -cell hm_comparator_pair -pattern LLABBALL -w 3.1 -ratio 1.3065 -l 3.5 \
    -load_w 5.44 -dummies 1]
set load [hausmag::mirror -cell hm_comparator_load -device nfet_01v8_lvt -w 0.42 -l 20 -series 1 \
    -units {LD 1 OUT1 1 OUT2 1} -diode LD -gates {OUT2 OUT1} -dummies 1]
foreach name {bias pmirror pcdiode pair load} {
    puts "hm_comparator $name rows: [dict get [set $name] order]"
}

# Draw the kit-drawn parts
set cascode [cascode_draw hm_comparator_cascode]
set invp [inverter_draw hm_comparator_invp pfet_01v8_lvt ntap {
    w 0.42 l 4 nf 1 guard 0 topc 0 botc 1 full_metal 1 viasrc 0 viadrn 0 viagate 0
} {-2.305 -0.535 2.29 0.52} 0.18 -1.3 -0.35]
set invn [inverter_draw hm_comparator_invn nfet_01v8_lvt ptap {
    w 0.42 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1 viasrc 0 viadrn 0 viagate 0
} {-0.805 -0.495 0.79 0.515} -0.155 0.2 0.33]
set cap [cap_draw hm_comparator_cap]

# Measure a part, in um
proc part_width {part} {lassign [dict get $part bbox] x1 - x2 -; expr {$x2 - $x1}}
proc part_height {part} {lassign [dict get $part bbox] - y1 - y2; expr {$y2 - $y1}}

# Lay out the floorplan. The left column holds the PMOS mirror on top,
# below it the row of MIP, the PC diode and the cascodes, then the load row
# with MIN and CB, and the bias mirror lying flat at the bottom, so the two
# wells meet once. The pair stands on the right with its gate bars on the
# block's edge, and its top stays low enough for the XA and XB lines to
# pass above its ring.
set left 0.18
set pair_gap 0.63
set above_pair 1.13
set pmirror_gap 0.45
set bias_gap 0.6
set column_right [expr {$left + [part_width $pmirror]}]
set pair_x [expr {$column_right + $pair_gap}]
set top [expr {[part_height $pair] + $above_pair}]
set pmirror_y [expr {$top - [part_height $pmirror]}]
set row_y [expr {$pmirror_y - $pmirror_gap - [part_height $cascode]}]

load hm_comparator -silent
set bias [hausmag::place_at $bias 270 [expr {$column_right - [part_height $bias]}] 0]
set load_y [expr {[lindex [dict get $bias bbox] 3] + $bias_gap}]
set load_top [expr {$load_y + [part_height $load]}]
set pmirror [hausmag::place_at $pmirror 0 $left $pmirror_y]
set load [hausmag::place_at $load 0 [expr {$column_right - [part_width $load]}] $load_y]
set pair [hausmag::place_at $pair 0 $pair_x 0]
if {$load_top > $row_y - 2.0} {
    error "hm_comparator: no room for the channel above the load row"
}

# Put the cascodes' OUT1 column over the load's OUT1 bar
set load_out1_x [centre_x [dict get $load ports OUT1]]
set cascode_origin_x [expr {$load_out1_x - ($cascode::pitch / 2.0 + $cascode::column)}]
set cascode [hausmag::place_at $cascode 0 \
    [hausmag::snap [expr {$cascode_origin_x + [lindex [dict get $cascode bbox] 0]}]] $row_y]
set cascode_left [lindex [dict get $cascode bbox] 0]
set pcdiode [hausmag::place_at $pcdiode 0 [expr {$cascode_left - 0.33 - [part_width $pcdiode]}] $row_y]

# Place the inverter at the left edge, MIP above the channel and MIN below it
set invn [hausmag::place_at $invn 0 $left [expr {$load_top - [part_height $invn]}]]
set invp [hausmag::place_at $invp 0 $left $row_y]
foreach net {CMP OUT2} {
    if {abs([centre_x [dict get $invn ports $net]] - [centre_x [dict get $invp ports $net]]) > 1e-6} {
        error "hm_comparator: MIN's and MIP's $net pads are not aligned"
    }
}

# Place CB beside the load row, its tab on the OUT1 line in the channel
set out1_y [expr {$load_top + 0.55}]
set cap_tab_y [centre_y [dict get $cap ports OUT1]]
set cap_x [expr {[lindex [dict get $load bbox] 0] - 0.6 - [part_width $cap]}]
set cap_y [expr {$out1_y - $cap_tab_y + [lindex [dict get $cap bbox] 1]}]
set cap [hausmag::place_at $cap 0 $cap_x $cap_y]

foreach name {bias pmirror pcdiode pair load cascode invp invn cap} {
    puts "hm_comparator $name bbox: [dict get [set $name] bbox]"
}

# Read the parts' bars. Metal 2 runs across and metal 3 up and down between
# the parts, and the bars sit inside their rings' metal 1, so every route
# lands on them with vias from above.
proc port_of {part net} {dict get $part ports $net}
proc bar_x {part net} {centre_x [port_of $part $net]}
proc bar_top {part net} {lindex [port_of $part $net] 3}
proc bar_bottom {part net} {lindex [port_of $part $net] 1}

# Route XA and XB from the pair's drain bars above its ring to the PMOS mirror
set xa_y [expr {[lindex [dict get $pair bbox] 3] - 0.6}]
set xb_y [expr {[lindex [dict get $pair bbox] 3] - 0.15}]
foreach {net drain line_y} [list XA DA $xa_y XB DB $xb_y] {
    set x [bar_x $pair $drain]
    set y [expr {[bar_top $pair $drain] - 0.2}]
    hausmag::paint_box m2 [expr {$x - 0.16}] [expr {$y - 0.16}] \
        [expr {$x + 0.16}] [expr {$line_y + 0.15}]
    hwire m2 $line_y $x [bar_x $pmirror $net]
    hausmag::via_stack $x $y m1 m2
    hausmag::via_stack [bar_x $pmirror $net] $line_y m1 m2
}

# Drop XA and XB from the PMOS mirror to the cascodes' sources, jogging on
# metal 2 above the devices, and LD and OUT1 from the cascodes' drains to
# the load's bars
set pmirror_stack_y [expr {[bar_bottom $pmirror XA] + 0.2}]
set load_stack_y [expr {[bar_top $load LD] - 0.2}]
foreach net {XA XB} {
    set x [bar_x $pmirror $net]
    set y [expr {[bar_top $cascode $net] - 0.16}]
    vwire m3 $x $pmirror_stack_y $y
    hwire m2 $y [bar_x $cascode $net] $x
    hausmag::via_stack $x $pmirror_stack_y m1 m3
    hausmag::via_stack $x $y m2 m3
    hausmag::via_stack [bar_x $cascode $net] $y m1 m2
}
set x [bar_x $load LD]
set y [expr {[bar_bottom $cascode LD] + 0.16}]
vwire m3 $x $y $load_stack_y
hwire m2 $y [bar_x $cascode LD] $x
hausmag::via_stack [bar_x $cascode LD] $y m1 m2
hausmag::via_stack $x $y m2 m3
hausmag::via_stack $x $load_stack_y m1 m3
set x [bar_x $load OUT1]
set y [expr {[bar_bottom $cascode OUT1] + 0.16}]
vwire m3 $x $y $load_stack_y
hausmag::via_stack [bar_x $cascode OUT1] $y m1 m3
hausmag::via_stack $x $load_stack_y m1 m3

# Route OUT1 along the channel to CB's tab, clear of the rings' metal 1, which
# would add to CB. The metal 3 between the two pads is as wide as they are,
# since a notch would break the spacing rule.
hwire m2 $out1_y $x [bar_x $cap OUT1] 0.2
vwire m3 $x $load_stack_y $out1_y 0.5
hausmag::via_stack $x $out1_y m2 m3

# Route OUT2 from the PMOS mirror down to the load, and along the channel to the
# inverter's gates. The gain stage multiplies any coupling between OUT1 and
# OUT2, so OUT2 runs down 1 um right of OUT1's metal 3 and along the far
# side of the channel from OUT1's metal 2.
set out2_y [expr {$row_y - 0.55}]
set x [expr {[bar_x $load OUT2] + 0.6}]
vwire m3 $x $pmirror_stack_y $load_stack_y
foreach part [list $pmirror $load] y [list $pmirror_stack_y $load_stack_y] {
    hwire m2 $y [bar_x $part OUT2] $x 0.32
    hausmag::via_stack [bar_x $part OUT2] $y m1 m2
    hausmag::via_stack $x $y m2 m3
}
set gate_x [bar_x $invn OUT2]
hwire m2 $out2_y $x $gate_x 0.2
hausmag::via_stack $x $out2_y m2 m3
vwire m3 $gate_x [centre_y [port_of $invn OUT2]] [centre_y [port_of $invp OUT2]] 0.5
hausmag::via_stack $gate_x [centre_y [port_of $invn OUT2]] m1 m3
hausmag::via_stack $gate_x [centre_y [port_of $invp OUT2]] m1 m3
hausmag::via_stack $gate_x $out2_y m2 m3

# Route CMP from the inverter's drains to the left edge, across the channel
set drain_x [bar_x $invn CMP]
set cmp_y [expr {($load_top + $row_y) / 2.0}]
vwire m3 $drain_x [centre_y [port_of $invn CMP]] [centre_y [port_of $invp CMP]] 0.5
hausmag::via_stack $drain_x [centre_y [port_of $invn CMP]] m1 m3
hausmag::via_stack $drain_x [centre_y [port_of $invp CMP]] m1 m3
hwire m2 $cmp_y 0 $drain_x
hausmag::via_stack $drain_x $cmp_y m2 m3
set cmp_pin [list 0 [expr {$cmp_y - 0.15}] 0.5 [expr {$cmp_y + 0.15}]]

# Raise PB and PC in a channel left of the PC diode, from the bias mirror's bars.
# PC crosses over the PC diode's top ring rather than its bottom one, which
# keeps it 6 um from the OUT2 line in the channel.
set pb_x [expr {$left + 8.0}]
set pc_x [expr {$pb_x + 0.8}]
set pb_y [expr {$pmirror_y + 0.25}]
set pc_y [expr {[lindex [dict get $pcdiode bbox] 3] - 0.25}]
hausmag::via_stack $pb_x [centre_y [port_of $bias PB]] m1 m3
vwire m3 $pb_x [centre_y [port_of $bias PB]] $pb_y
hausmag::via_stack $pb_x $pb_y m2 m3
set x [bar_x $pmirror PB]
hwire m2 $pb_y $pb_x $x
hausmag::paint_box m2 [expr {$x - 0.16}] [expr {$pb_y - 0.15}] [expr {$x + 0.16}] $pmirror_stack_y
hausmag::via_stack $x $pmirror_stack_y m1 m2

hausmag::via_stack $pc_x [centre_y [port_of $bias PC]] m1 m3
vwire m3 $pc_x [centre_y [port_of $bias PC]] $pc_y
hausmag::via_stack $pc_x $pc_y m2 m3
set x [bar_x $pcdiode PC]
set y [centre_y [port_of $cascode PC]]
hwire m2 $pc_y $pc_x $x
hausmag::paint_box m2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$pc_y + 0.15}]
hwire m2 $y $x [bar_x $cascode PC]
hausmag::via_stack $x $y m1 m2
hausmag::via_stack [bar_x $cascode PC] $y m1 m2

# Join the tail S of the bias mirror and the pair
set y [centre_y [port_of $bias S]]
set x1 [expr {[lindex [port_of $bias S] 2] - 0.2}]
set x2 [bar_x $pair S]
hwire m2 $y $x1 $x2
hausmag::via_stack $x1 $y m1 m2
hausmag::via_stack $x2 $y m1 m2

# Bring IBIAS to the left edge
set y [centre_y [port_of $bias IBIAS]]
set x [expr {[lindex [port_of $bias IBIAS] 0] + 0.2}]
hwire m2 $y 0 $x
hausmag::via_stack $x $y m1 m2
set ibias_pin [list 0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]]

# Bring INP and INN from the pair's gate bars to the right edge, either
# side of the pair's middle
set right [lindex [dict get $pair bbox] 2]
set middle [expr {([lindex [dict get $pair bbox] 1] + [lindex [dict get $pair bbox] 3]) / 2.0}]
foreach {net gate y} [list INP GA [expr {$middle + 0.5}] INN GB [expr {$middle - 0.5}]] {
    set x [bar_x $pair $gate]
    hwire m2 $y $x $right
    hausmag::via_stack $x $y m1 m2
    set ${net}_pin [list [expr {$right - 0.5}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]]
}

# Ground CB's bottom plate on the load ring
set y [centre_y [port_of $cap VSS]]
set x [expr {[lindex [dict get $load bbox] 0] + 0.25}]
hwire m2 $y [bar_x $cap VSS] $x
hausmag::via_stack $x $y m1 m2

# Tie the rings together on metal 1: the ntap rings to the PMOS mirror's,
# the ptap rings to the bias mirror's
proc strap_up {lower upper x1 x2} {
    hausmag::paint_box m1 $x1 [expr {[lindex [dict get $lower bbox] 3] - 0.5}] \
        $x2 [expr {[lindex [dict get $upper bbox] 1] + 0.5}]
}
proc strap_across {part_left part_right y1 y2} {
    hausmag::paint_box m1 [expr {[lindex [dict get $part_left bbox] 2] - 0.5}] $y1 \
        [expr {[lindex [dict get $part_right bbox] 0] + 0.5}] $y2
}
lassign [dict get $pcdiode bbox] x1 - x2 -
foreach x [list [expr {$x1 + 1.0}] [expr {($x1 + $x2) / 2.0}] [expr {$x2 - 2.0}]] {
    strap_up $pcdiode $pmirror $x [expr {$x + 0.5}]
}
set x [lindex [dict get $cascode bbox] 0]
strap_up $cascode $pmirror $x [expr {$x + 0.5}]
strap_up $invp $pmirror $left [expr {$left + 0.5}]
set x [lindex [dict get $bias bbox] 0]
strap_up $bias $invn $x [lindex [dict get $invn bbox] 2]
set x [lindex [dict get $load bbox] 0]
strap_up $bias $load $x [expr {$x + 0.5}]
strap_across $bias $pair 1.0 2.0
strap_across $load $pair [expr {$load_y + 1.0}] [expr {$load_y + 2.0}]

# Paint one well under the PMOS parts, so no two wells of theirs sit closer than
# the kit's well spacing
hausmag::paint_box nwell [expr {$left - 0.18}] [expr {$row_y - 0.18}] \
    [expr {$column_right + 0.18}] [expr {$top + 0.18}]

# Label the ports on the block's edges: INP and INN on the right, CMP and IBIAS on
# the left, VDD along the top and VSS along the bottom
lassign [dict get $pmirror bbox] x1 - x2 y2
set vdd_pin [list $x1 [expr {$y2 - 0.5}] $x2 $y2]
lassign [dict get $bias bbox] x1 y1 x2 -
set vss_pin [list $x1 $y1 $x2 [expr {$y1 + 0.5}]]
foreach {net layer box} [list INP m2 $INP_pin INN m2 $INN_pin CMP m2 $cmp_pin IBIAS m2 $ibias_pin \
        VDD m1 $vdd_pin VSS m1 $vss_pin] {
    hausmag::paint_box $layer {*}$box
    hausmag::port_box $net $layer {*}$box
}

# Save the cells and the GDS
select top cell
set bbox [lmap value [box values] {hausmag::snap [expr {$value * 0.005}]}]
select clear
puts "hm_comparator bbox: $bbox"
cd $out/mag
writeall force
gds write $out/gds/hm_comparator.gds
quit -noprompt
