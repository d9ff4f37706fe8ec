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
