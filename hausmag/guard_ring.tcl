# Guard ring generator

proc hausmag::guard_ring {args} {
    variable rule
    set o [options hausmag::guard_ring {
        cell "" box "" kind ptap width 0.5 spacing 0.3 net ""
    } $args]
    dict with o {}

    # Check every parameter before anything is drawn
    if {$cell eq ""} {error "hausmag::guard_ring: -cell is required"}
    if {[llength $box] != 4} {
        error "hausmag::guard_ring: -box needs x1 y1 x2 y2, got '$box'"
    }
    foreach value $box {
        if {![string is double -strict $value]} {
            error "hausmag::guard_ring: -box holds a non-number '$value'"
        }
    }
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "hausmag::guard_ring: -box is empty or inverted: '$box'"
    }
    positive hausmag::guard_ring width $width
    positive hausmag::guard_ring spacing $spacing
    if {$width < $rule(tap_min_width)} {
        error "hausmag::guard_ring: width $width um is below $rule(tap_min_width) um, too narrow for a contacted tap"
    }
    if {$spacing < $rule(diff_tap_space)} {
        error "hausmag::guard_ring: spacing $spacing um is below the kit's diffusion to tap rule of $rule(diff_tap_space) um"
    }
    switch -- $kind {
        ptap {set tap psd; set contact psc; if {$net eq ""} {set net VSS}}
        ntap {set tap nsd; set contact nsc; if {$net eq ""} {set net VDD}}
        default {error "hausmag::guard_ring: -kind must be ptap or ntap, got '$kind'"}
    }

    # Ring edges: inner and outer boundary of the tap
    set ix1 [snap [expr {$x1 - $spacing}]]
    set iy1 [snap [expr {$y1 - $spacing}]]
    set ix2 [snap [expr {$x2 + $spacing}]]
    set iy2 [snap [expr {$y2 + $spacing}]]
    set ox1 [snap [expr {$ix1 - $width}]]
    set oy1 [snap [expr {$iy1 - $width}]]
    set ox2 [snap [expr {$ix2 + $width}]]
    set oy2 [snap [expr {$iy2 + $width}]]
    set sides [list \
        [list $ox1 $oy1 $ox2 $iy1] \
        [list $ox1 $iy2 $ox2 $oy2] \
        [list $ox1 $iy1 $ix1 $iy2] \
        [list $ix2 $iy1 $ox2 $iy2]]

    in_cell $cell {
        # Well under an n-type ring
        if {$kind eq "ntap"} {
            set e $rule(nwell_tap_ext)
            paint_box nwell [expr {$ox1 - $e}] [expr {$oy1 - $e}] \
                [expr {$ox2 + $e}] [expr {$oy2 + $e}]
        }

        # Tap, local interconnect and metal 1, all closed
        foreach side $sides {
            paint_box $tap {*}$side
            paint_box li {*}$side
            paint_box m1 {*}$side
        }

        # Contacts and vias, kept apart at the corners
        set inset $rule(tap_contact_ext)
        set gap [expr {$width + 0.4}]
        set runs [list \
            [list [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] [expr {$ox2 - $inset}] [expr {$iy1 - $inset}]] \
            [list [expr {$ox1 + $inset}] [expr {$iy2 + $inset}] [expr {$ox2 - $inset}] [expr {$oy2 - $inset}]] \
            [list [expr {$ox1 + $inset}] [expr {$iy1 + $gap}] [expr {$ix1 - $inset}] [expr {$iy2 - $gap}]] \
            [list [expr {$ix2 + $inset}] [expr {$iy1 + $gap}] [expr {$ox2 - $inset}] [expr {$iy2 - $gap}]]]
        foreach run $runs {
            paint_box $contact {*}$run
            paint_box mcon {*}$run
        }
        port_box $net m1 {*}[lindex $sides 0]
    }

    return [dict create cell $cell \
        bbox [list $ox1 $oy1 $ox2 $oy2] \
        inner [list $ix1 $iy1 $ix2 $iy2] \
        ports [dict create $net [lindex $sides 0]] \
        sides $sides]
}
