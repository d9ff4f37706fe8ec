# Common-centroid MIM array generator

namespace eval hausmag {
    # Offsets of the kit's cap_mim_m3_1 cell from its origin, in um past the
    # half sides w/2 and l/2. The kit centres the cell on its metal 3, which
    # reaches further east for the bottom plate's via3 column.
    variable mim
    array set mim {
        m3_east 0.93  m3_north 0.2
        capm_shift -0.73
        plate_west -0.535  plate_east -0.925  plate_north -0.195
        strip_west 0.43  strip_east 0.91  strip_north 0.14
    }

    # Default unit side: the sizing script's mim_side_um of 1 pF on the 5 nm grid
    variable cap_side 22.21

    # Routing on metal 4: track width and spacing, the gap between unit plates
    # of metal 3, the pitch of the bus levels above the array and the via4 pad.
    # The pads of a bridge keep a wider space from the track that they cross,
    # since every fF between two nets moves the ratio.
    variable cap_route
    array set cap_route {
        width 0.4  space 0.3  gap 2.0  jog_space 0.65
        bus_first 1.5  bus_pitch 2.0  lead_least 1.0
        pad 1.18  bridge_width 1.6  bridge_space 0.8
    }
}

# Centres of the units of a map, the first row on top, with the unit pitch
proc hausmag::cap_array_places {map w l} {
    variable mim
    variable cap_route
    set pitch_x [expr {$w + 2 * $mim(m3_east) + $cap_route(gap)}]
    set pitch_y [expr {$l + 2 * $mim(m3_north) + $cap_route(gap)}]
    set rows [llength $map]
    set places {}
    for {set r 0} {$r < $rows} {incr r} {
        set row [expr {$rows - 1 - $r}]
        set column 0
        foreach net [lindex $map $r] {
            lappend places [dict create net $net column $column row $row \
                x [expr {$column * $pitch_x}] y [expr {$row * $pitch_y}]]
            incr column
        }
    }
    return $places
}

# Centroid of one net's units
proc hausmag::cap_array_centroid {places net} {
    set sx 0.0
    set sy 0.0
    set count 0
    foreach place $places {
        if {[dict get $place net] ne $net} continue
        set sx [expr {$sx + [dict get $place x]}]
        set sy [expr {$sy + [dict get $place y]}]
        incr count
    }
    if {$count == 0} {error "hausmag::cap_array_centroid: no unit of net '$net'"}
    return [list [expr {$sx / $count}] [expr {$sy / $count}]]
}

proc hausmag::cap_array {args} {
    variable cap_side
    set o [options hausmag::cap_array [list \
        cell "" w $cap_side l $cap_side map {{D ST D} {ST F ST} {D ST D}} source VSS \
        spacing 0.3 ring_width 0.5] $args]
    dict with o {}

    # Check every parameter before anything is drawn
    set me hausmag::cap_array
    if {$cell eq ""} {error "$me: -cell is required"}
    foreach {name value} [list w $w l $l] {
        positive $me $name $value
        if {$value < 2 || $value > 30} {
            error "$me: $name $value um is outside the kit's 2 to 30 um"
        }
        if {abs([snap $value] - $value) > 1e-9} {
            error "$me: $name $value um is off the 5 nm grid"
        }
    }
    set name_pattern {^[A-Za-z][A-Za-z0-9_]*$}
    if {![regexp $name_pattern $source]} {error "$me: -source '$source' is not a net name"}
    if {[catch {llength $map} rows] || $rows == 0} {
        error "$me: -map must be a list of rows, got '$map'"
    }
    set columns [llength [lindex $map 0]]
    if {$columns == 0} {error "$me: -map has an empty row"}
    set nets {}
    foreach row $map {
        if {[catch {llength $row} length] || $length != $columns} {
            error "$me: -map rows must be of equal length, got '$map'"
        }
        foreach net $row {
            if {![regexp $name_pattern $net]} {error "$me: unit name '$net' is not a net name"}
            if {$net eq $source} {error "$me: unit name '$net' is the source net"}
            if {$net ne "D" && $net ni $nets} {lappend nets $net}
        }
    }
    if {[llength $nets] == 0} {error "$me: -map holds no signal net, only dummies"}
    foreach {name value} [list spacing $spacing ring_width $ring_width] {
        positive $me $name $value
    }

    # Route on paper first, so a map that cannot be routed draws nothing
    set places [cap_array_places $map $w $l]
    set plan [cap_array_route $places $nets $w $l $rows $columns]

    # Draw the parts, and remove every one of them if any step fails
    draw_parts $me [list ${cell}_unit ${cell}_ring $cell] {
        cap_array_draw $o $places $plan
    }
}

# Plan the metal of every net: straps, risers, buses, leads and bridges
proc hausmag::cap_array_route {places nets w l rows columns} {
    variable mim
    variable cap_route
    set half [expr {$cap_route(width) / 2.0}]
    set half_x [expr {$w / 2.0 + $mim(m3_east)}]
    set half_y [expr {$l / 2.0 + $mim(m3_north)}]
    set pitch_x [expr {2 * $half_x + $cap_route(gap)}]
    set pitch_y [expr {2 * $half_y + $cap_route(gap)}]

    # Track positions: the west track takes the strap's end, the east track the riser
    set west_offset [expr {$w / 2.0 + $mim(strip_east) + $cap_route(space) + $half}]
    set east_offset [expr {$west_offset + $cap_route(width) + $cap_route(space)}]
    set top [expr {$rows - 1}]
    set rise [expr {$l / 2.0 + $mim(plate_north) + $cap_route(jog_space) + $half}]
    set top_gap [expr {$top * $pitch_y + $rise}]

    set lines {}
    set claims [dict create]
    set crossings {}
    set grid [dict create]
    foreach place $places {
        dict set grid [dict get $place column],[dict get $place row] [dict get $place net]
    }

    # Give every signal unit the same strap: a tab from the plate's north
    # east corner into the gap above, and a jog east to the west track
    set shields {}
    foreach place $places {
        set net [dict get $place net]
        dict with place {}

        # Shield every plate's south edge from the strap below it, tied to its own via3 strip
        set shield_y [expr {$y - $pitch_y + $rise + $cap_route(width) + $cap_route(space)}]
        set strip_x1 [expr {$x + $w / 2.0 + $mim(strip_west)}]
        set strip_x2 [expr {$x + $w / 2.0 + $mim(strip_east)}]
        lappend shields [list [expr {$x - $w / 2.0 + $mim(plate_west)}] [expr {$shield_y - $half}] \
            $strip_x2 [expr {$shield_y + $half}]]
        lappend shields [list $strip_x1 $shield_y $strip_x2 [expr {$y - $l / 2.0 - $mim(strip_north) + 0.1}]]

        if {$net eq "D"} continue
        set plate_top [expr {$y + $l / 2.0 + $mim(plate_north)}]
        set plate_east [expr {$x + $w / 2.0 + $mim(plate_east)}]
        set gap_y [expr {$y + $rise}]
        set west [expr {$x + $west_offset}]
        lappend lines [list $net tab [expr {$plate_east - $cap_route(width)}] [expr {$plate_top - 0.1}] \
            $plate_east [expr {$gap_y + $half}]]
        lappend lines [list $net jog [expr {$plate_east - $cap_route(width)}] [expr {$gap_y - $half}] \
            [expr {$west + $half}] [expr {$gap_y + $half}]]
    }

    # Claim risers row by row from the top: a unit climbs its channel's east
    # track unless a higher unit of another net holds it, and then runs east
    # along its gap to the first free channel
    for {set row [expr {$top - 1}]} {$row >= 0} {incr row -1} {
        set gap_y [expr {$row * $pitch_y + $rise}]
        for {set column 0} {$column < $columns} {incr column} {
            set net [dict get $grid $column,$row]
            if {$net eq "D"} continue
            set start_x [expr {$column * $pitch_x + $west_offset}]
            set channel $column
            set joined 0
            while {1} {
                if {![dict exists $claims $channel]} break
                if {[lindex [dict get $claims $channel] 0] eq $net} break
                incr channel
                if {$channel >= $columns} {
                    error "hausmag::cap_array: unit of $net at column $column, row $row has no free channel to the top"
                }
                set other [dict get $grid $channel,$row]
                if {$other eq $net} {
                    set joined 1
                    break
                }
                if {$other ne "D"} {
                    error "hausmag::cap_array: unit of $net at column $column, row $row is walled in by $other"
                }
            }
            if {$joined} {
                set end_x [expr {$channel * $pitch_x + $west_offset}]
            } else {
                set end_x [expr {$channel * $pitch_x + $east_offset}]
            }
            lappend lines [list $net hop [expr {$start_x - $half}] [expr {$gap_y - $half}] \
                [expr {$end_x + $half}] [expr {$gap_y + $half}]]
            for {set passed $column} {$passed < $channel} {incr passed} {
                lappend crossings [list $passed $row $net]
            }
            if {$joined} continue

            # Extend or open the channel's claim, and refuse a crossing below it
            if {[dict exists $claims $channel]} {
                set from [lindex [dict get $claims $channel] 1]
                set from [expr {min($from, $row)}]
            } else {
                set from $row
            }
            foreach crossing $crossings {
                lassign $crossing passed crossed owner
                if {$passed == $channel && $owner ne $net && $crossed >= $from} {
                    error "hausmag::cap_array: the riser of $net in channel $channel would cross the route of $owner"
                }
            }
            dict set claims $channel [list $net $from]
        }
    }

    # Stack one bus per net above the array, the net with most units lowest
    set order [lsort -command [list hausmag::cap_array_order $places] $nets]
    set level 0
    set buses [dict create]
    set reaches [dict create]
    foreach net $order {
        dict set buses $net [expr {$top_gap + $cap_route(bus_first) + $level * $cap_route(bus_pitch)}]
        dict set reaches $net {}
        incr level
    }
    set lead_bottom [expr {$top_gap + $cap_route(bus_first) + ($level - 1) * $cap_route(bus_pitch) + $cap_route(lead_least)}]

    # Risers on east tracks
    set verticals {}
    dict for {channel claim} $claims {
        lassign $claim net from
        set x [expr {$channel * $pitch_x + $east_offset}]
        set y1 [expr {$from * $pitch_y + $rise}]
        lappend verticals [list $net riser $x $y1 [dict get $buses $net]]
        dict lappend reaches $net $x
    }
    # Stubs from the top row's tabs, away from the risers on the east tracks
    foreach place $places {
        if {[dict get $place row] != $top || [dict get $place net] eq "D"} continue
        set net [dict get $place net]
        set x [expr {[dict get $place x] + $w / 2.0 + $mim(plate_east) - $half}]
        lappend verticals [list $net stub $x $top_gap [dict get $buses $net]]
        dict lappend reaches $net $x
    }

    # Leads from each bus's west end up past the highest bus
    dict for {net y} $buses {
        set x [tcl::mathfunc::min {*}[dict get $reaches $net]]
        lappend verticals [list $net lead $x $y $lead_bottom]
    }

    # Port boxes at the top of the leads
    set leads [dict create]
    foreach vertical $verticals {
        lassign $vertical net kind x - y2
        if {$kind eq "lead"} {
            dict set leads $net [list [expr {$x - $half}] [expr {$y2 - 1.0}] [expr {$x + $half}] [expr {$y2 + $half}]]
        }
    }

    # Cut each bus where another net's vertical crosses it, and bridge the cut on metal 5
    set bridges {}
    dict for {net y} $buses {
        set xs [lsort -real [dict get $reaches $net]]
        set cuts {}
        foreach vertical $verticals {
            lassign $vertical owner - x y1 y2
            if {$owner eq $net} continue
            if {$x > [lindex $xs 0] && $x < [lindex $xs end] && $y > min($y1, $y2) && $y < max($y1, $y2)} {
                lappend cuts $x
                lappend bridges [list $net $x $y]
            }
        }
        set from [lindex $xs 0]
        foreach x [lsort -real $cuts] {
            lappend lines [list $net bus [expr {$from - $half}] [expr {$y - $half}] \
                [expr {$x - $half - $cap_route(bridge_space)}] [expr {$y + $half}]]
            set from [expr {$x + $half + $cap_route(bridge_space) + $half}]
        }
        lappend lines [list $net bus [expr {$from - $half}] [expr {$y - $half}] \
            [expr {[lindex $xs end] + $half}] [expr {$y + $half}]]
    }
    foreach vertical $verticals {
        lassign $vertical net kind x y1 y2
        lappend lines [list $net $kind [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x + $half}] [expr {max($y1, $y2) + $half}]]
    }

    return [dict create lines $lines shields $shields bridges $bridges leads $leads \
        pitch [list $pitch_x $pitch_y] half [list $half_x $half_y]]
}

# Sort nets by unit count, most first, then by name
proc hausmag::cap_array_order {places a b} {
    set count_a 0
    set count_b 0
    foreach place $places {
        if {[dict get $place net] eq $a} {incr count_a}
        if {[dict get $place net] eq $b} {incr count_b}
    }
    if {$count_a != $count_b} {return [expr {$count_b - $count_a}]}
    return [string compare $a $b]
}

proc hausmag::cap_array_draw {o places plan} {
    variable mim
    variable cap_route
    dict with o {}
    lassign [dict get $plan half] half_x half_y

    # Draw one unit in a cell of its own, since the kit draws at the origin
    in_cell ${cell}_unit {
        set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
            [dict create w $w l $l nx 1 ny 1]]
        sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    }

    # Content box: units, lines and bridges
    set x1 Inf
    set y1 Inf
    set x2 -Inf
    set y2 -Inf
    foreach place $places {
        set x1 [expr {min($x1, [dict get $place x] - $half_x)}]
        set y1 [expr {min($y1, [dict get $place y] - $half_y)}]
        set x2 [expr {max($x2, [dict get $place x] + $half_x)}]
        set y2 [expr {max($y2, [dict get $place y] + $half_y)}]
    }
    foreach line [concat [dict get $plan lines] [dict get $plan shields]] {
        lassign [lrange $line end-3 end] a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    set reach [expr {$cap_route(pad) + $cap_route(width) / 2.0 + $cap_route(bridge_space)}]
    foreach bridge [dict get $plan bridges] {
        lassign $bridge - x y
        set x1 [expr {min($x1, $x - $reach - $cap_route(bridge_width) / 2.0)}]
        set x2 [expr {max($x2, $x + $reach + $cap_route(bridge_width) / 2.0)}]
    }
    set content [list $x1 $y1 $x2 $y2]

    set ring [guard_ring -cell ${cell}_ring -box $content -width $ring_width \
        -spacing $spacing -kind ptap -net $source]
    lassign [dict get $ring bbox] ring_x1 ring_y1 ring_x2 ring_y2

    set result [in_cell $cell {
        place ${cell}_ring
        set ports [dict create]

        # Units, each bottom plate tied to a metal 2 strap down to the ring
        set straps {}
        foreach place $places {
            dict with place {}
            box 0 0 0 0
            getcell ${cell}_unit child 0 0 parent [expr {round($x / 0.005)}] [expr {round($y / 0.005)}]
            set capm_east [expr {$x + $w / 2.0 + $mim(capm_shift)}]
            paint_box via2 [expr {$capm_east + 0.15}] [expr {$y - $l / 2.0 + 0.5}] \
                [expr {$capm_east + 1.1}] [expr {$y + $l / 2.0 - 0.5}]
            if {$column ni $straps} {lappend straps $column}

            # Tie a dummy's top plate to its bottom plate's via3 strip
            if {$net eq "D"} {
                paint_box m4 [expr {$x + $w / 2.0 + $mim(plate_east) - 0.1}] [expr {$y - 1.0}] \
                    [expr {$x + $w / 2.0 + $mim(strip_west) + 0.1}] [expr {$y + 1.0}]
            }
        }
        lassign [dict get $plan pitch] pitch_x
        foreach column $straps {
            set capm_east [expr {$column * $pitch_x + $w / 2.0 + $mim(capm_shift)}]
            set sx1 [expr {$capm_east + 0.1}]
            set sx2 [expr {$capm_east + 1.15}]
            paint_box m2 $sx1 $ring_y1 $sx2 $ring_y2
            paint_box via1 $sx1 $ring_y1 $sx2 [expr {$ring_y1 + $ring_width}]
            paint_box via1 $sx1 [expr {$ring_y2 - $ring_width}] $sx2 $ring_y2
        }

        # Straps, risers, buses, leads and shields on metal 4
        foreach line [dict get $plan lines] {
            lassign $line - - a b c d
            paint_box m4 $a $b $c $d
        }
        foreach shield [dict get $plan shields] {
            paint_box m4 {*}$shield
        }

        # Bridges on metal 5 over the crossings
        set offset [expr {$cap_route(pad) / 2.0 + $cap_route(width) / 2.0 + $cap_route(bridge_space)}]
        set pad [expr {$cap_route(pad) / 2.0}]
        set bridge [expr {$cap_route(bridge_width) / 2.0}]
        foreach crossing [dict get $plan bridges] {
            lassign $crossing - x y
            foreach side {-1 1} {
                set cx [expr {$x + $side * $offset}]
                paint_box via4 [expr {$cx - $pad}] [expr {$y - $pad}] [expr {$cx + $pad}] [expr {$y + $pad}]
            }
            paint_box m5 [expr {$x - $offset - $bridge}] [expr {$y - $bridge}] \
                [expr {$x + $offset + $bridge}] [expr {$y + $bridge}]
        }

        # Ports: leads on metal 4, the ring on metal 1
        dict for {net box} [dict get $plan leads] {
            port_box $net m4 {*}$box
            dict set ports $net $box
        }
        set side [dict get $ring ports $source]
        paint_box m1 {*}$side
        port_box $source m1 {*}$side
        dict set ports $source $side
        set ports
    }]

    return [dict create cell $cell bbox [dict get $ring bbox] ports $result map $map \
        units $places]
}
