# hausmag shared helpers

namespace eval hausmag {
    variable grid 0.005

    # Kit rules that the generators check against, in um
    variable rule
    array set rule {
        tap_min_width     0.41
        diff_tap_space    0.27
        tap_contact_ext   0.12
        nwell_tap_ext     0.18
    }
}

# Round a length to the manufacturing grid
proc hausmag::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Paint one layer over a box given in um
proc hausmag::paint_box {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Label a box as a port on one layer
proc hausmag::port_box {name layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make
}

# Paint and label one side of a ring in the cell being drawn, and return its box
proc hausmag::label_ring {ring net} {
    set side [dict get $ring ports $net]
    paint_box m1 {*}$side
    port_box $net m1 {*}$side
    return $side
}

# Parse -key value options against a dict of defaults
proc hausmag::options {caller defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$caller: options come in pairs, got '$arguments'"
    }
    set result $defaults
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![dict exists $defaults $name]} {
            error "$caller: unknown option '$key'"
        }
        dict set result $name $value
    }
    return $result
}

# Require a positive number
proc hausmag::positive {caller name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$caller: $name must be a positive number, got '$value'"
    }
}

# Draw into a fresh cell, removing it again if drawing fails
proc hausmag::in_cell {name body} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "hausmag: cell '$name' exists already"
    }
    set parent [cellname list self]
    load $name -silent
    set failed [catch {uplevel 1 $body} result options]
    if {$parent ne "" && $parent ne $name} {
        load $parent -silent
    }
    if {$failed} {
        catch {cellname delete $name}
        return -options $options $result
    }
    return $result
}

# Draw a generator's cells, removing every one of them if any step fails
proc hausmag::draw_parts {caller parts body} {
    foreach part $parts {
        if {[lsearch -exact [cellname list allcells] $part] >= 0} {
            error "$caller: cell '$part' exists already"
        }
    }
    if {[catch {uplevel 1 $body} result options]} {
        foreach part [lreverse $parts] {catch {cellname delete $part}}
        return -options $options $result
    }
    return $result
}

# Place a cell as an instance with its own origin at the parent's origin
proc hausmag::place {cell} {
    box 0 0 0 0
    getcell $cell child 0 0 parent 0 0
}

# Orientations as Magic's getcell names them, each as the matrix {a b c d}
# that takes a child's (x, y) to (a x + b y, c x + d y)
namespace eval hausmag {
    variable orientations
    array set orientations {
        0   {1 0 0 1}   90  {0 1 -1 0}  180 {-1 0 0 -1}  270 {0 -1 1 0}
        h   {-1 0 0 1}  v   {1 0 0 -1}  90h {0 -1 -1 0}  90v {0 1 1 0}
    }
}

# Turn a box by one of Magic's orientations about the origin
proc hausmag::orient_box {orient box} {
    variable orientations
    if {![info exists orientations($orient)]} {
        set known [lsort [array names orientations]]
        error "hausmag::orient_box: orientation '$orient' is not one of $known"
    }
    if {[llength $box] != 4} {error "hausmag::orient_box: box needs x1 y1 x2 y2, got '$box'"}
    foreach value $box {
        if {![string is double -strict $value]} {
            error "hausmag::orient_box: box holds a non-number '$value'"
        }
    }
    lassign $orientations($orient) a b c d
    lassign $box x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        lappend xs [expr {$a * $x + $b * $y}]
        lappend ys [expr {$c * $x + $d * $y}]
    }
    return [list [snap [tcl::mathfunc::min {*}$xs]] [snap [tcl::mathfunc::min {*}$ys]] \
        [snap [tcl::mathfunc::max {*}$xs]] [snap [tcl::mathfunc::max {*}$ys]]]
}

# Place a generator's cell turned by an orientation, with the lower left
# corner of its bounding box at (x, y), and return its bounding box and
# ports in the parent's coordinates
proc hausmag::place_at {part orient x y} {
    set me hausmag::place_at
    foreach key {cell bbox ports} {
        if {[catch {dict exists $part $key} found] || !$found} {
            error "$me: the part has no '$key', so it is not a generator's result"
        }
    }
    foreach {name value} [list x $x y $y] {
        if {![string is double -strict $value]} {
            error "$me: $name must be a number of um, got '$value'"
        }
        if {abs([snap $value] - $value) > 1e-9} {error "$me: $name $value um is off the 5 nm grid"}
    }
    set turned [orient_box $orient [dict get $part bbox]]
    set dx [expr {$x - [lindex $turned 0]}]
    set dy [expr {$y - [lindex $turned 1]}]

    box 0 0 0 0
    # Give the offset in um, since bare numbers follow Magic's snap setting
    getcell [dict get $part cell] $orient child 0 0 parent [snap $dx]um [snap $dy]um

    set shift [list $dx $dy $dx $dy]
    set ports {}
    dict for {net port} [dict get $part ports] {
        dict set ports $net [lmap value [orient_box $orient $port] offset $shift {
            snap [expr {$value + $offset}]
        }]
    }
    return [dict create cell [dict get $part cell] orient $orient ports $ports \
        bbox [lmap value $turned offset $shift {snap [expr {$value + $offset}]}]]
}

# Via stacks: the cut of each via, and the least half side of a metal pad
# that holds the cuts on either side of it and meets the layer's least area
namespace eval hausmag {
    variable stack_layers {li m1 m2 m3 m4}
    variable stack_cut
    array set stack_cut {li mcon m1 via1 m2 via2 m3 via3}
    variable stack_half
    array set stack_half {mcon 0.085 via1 0.13 via2 0.14 via3 0.16}
    variable stack_pad
    array set stack_pad {
        li,up 0.165
        m1,down 0.16  m1,up 0.16
        m2,down 0.16  m2,up 0.185
        m3,down 0.25  m3,up 0.25
        m4,down 0.25
    }
}

# Paint the vias and pads from one routing layer to another at a point
proc hausmag::via_stack {x y from to} {
    variable stack_layers
    variable stack_cut
    variable stack_half
    variable stack_pad
    set me hausmag::via_stack
    foreach {name value} [list x $x y $y] {
        if {![string is double -strict $value]} {
            error "$me: $name must be a number of um, got '$value'"
        }
    }
    set low [lsearch -exact $stack_layers $from]
    set high [lsearch -exact $stack_layers $to]
    foreach {layer index} [list $from $low $to $high] {
        if {$index < 0} {error "$me: layer '$layer' is not one of $stack_layers"}
    }
    if {$low == $high} {error "$me: a stack from $from to $to holds no via"}
    if {$low > $high} {lassign [list $low $high] high low}

    for {set i $low} {$i <= $high} {incr i} {
        set layer [lindex $stack_layers $i]
        set half 0
        if {$i > $low} {set half [expr {max($half, $stack_pad($layer,down))}]}
        if {$i < $high} {set half [expr {max($half, $stack_pad($layer,up))}]}
        paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set i $low} {$i < $high} {incr i} {
        set cut $stack_cut([lindex $stack_layers $i])
        set half $stack_half($cut)
        paint_box $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    return [list $x $y]
}

# Paint a wire along a centre line, in um
proc hausmag::hwire {layer y x1 x2 {width 0.3}} {
    paint_box $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] \
        [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}
proc hausmag::vwire {layer x y1 y2 {width 0.4}} {
    paint_box $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] \
        [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

# Find the centre of a box
proc hausmag::centre_x {box} {expr {([lindex $box 0] + [lindex $box 2]) / 2.0}}
proc hausmag::centre_y {box} {expr {([lindex $box 1] + [lindex $box 3]) / 2.0}}
namespace eval hausmag {
    namespace export hwire vwire centre_x centre_y
}

# Run a local interconnect stub at x from y1 to y2, with a contact to the
# metal 1 track whose lower edge is at track_y
proc hausmag::track_stub {x y1 y2 track_y} {
    paint_box li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    paint_box mcon [expr {$x - 0.085}] [expr {$track_y + 0.065}] [expr {$x + 0.085}] [expr {$track_y + 0.235}]
}

# Draw one metal 1 track per net, rail um high from the net's track height,
# as long as the contacts in reach (net to their x) need; return the bars
proc hausmag::track_bars {reach track rail} {
    set bars [dict create]
    dict for {net places} $reach {
        set y [dict get $track $net]
        set bar [list [expr {[tcl::mathfunc::min {*}$places] - 0.2}] $y \
            [expr {[tcl::mathfunc::max {*}$places] + 0.2}] [expr {$y + $rail}]]
        paint_box m1 {*}$bar
        dict set bars $net $bar
    }
    return $bars
}
