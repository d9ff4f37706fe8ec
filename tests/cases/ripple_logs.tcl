# Supply ripple logs for test_ripple.tcl

# Sourced by the test, which writes each case's logs into its own folder
# under build/tests. Frames last 200 us, TF rises 14 us into each, and TST
# runs from the TF fall for 16 T_f + 5 us plus the case's shift. Every edge,
# the supply's included, takes 1 ns centred on its event, and the logic
# levels follow the supply, so a pulse integrates to exactly its width.

namespace eval ripple_logs {
    variable period 200.0
    variable standard {8 2 2 8 8}
    variable names {time v(vdd) v(tf) v(tst) v(xdut.cmp)}
}

# Convert us to integer ps, so that coinciding times merge
proc ripple_logs::ps {us} {
    expr {round($us * 1e6)}
}

# Evaluate a logic level at t (ps) from pulses {rise fall} in ps
proc ripple_logs::logic {pulses t} {
    foreach pulse $pulses {
        lassign $pulse rise fall
        if {$t <= $rise - 500 || $t >= $fall + 500} continue
        if {$t < $rise + 500} {
            return [expr {($t - $rise + 500) / 1000.0}]
        }
        if {$t > $fall - 500} {
            return [expr {($fall + 500 - $t) / 1000.0}]
        }
        return 1.0
    }
    return 0.0
}

# Evaluate the supply at t (ps): high before the first edge, toggled at each
proc ripple_logs::supply {vdd swing edges t} {
    set sign 1.0
    foreach edge $edges {
        if {$t <= $edge - 500} break
        if {$t < $edge + 500} {
            set sign [expr {$sign * (1.0 - 2.0 * ($t - $edge + 500) / 1000.0)}]
            break
        }
        set sign [expr {-$sign}]
    }
    expr {$vdd + 0.5 * $swing * $sign}
}

# Write one log. Options: phase (us, empty for a flat supply), shifts (dict
# of frame to T_st shift in us), schedule, vdd, swing, first (the sense of
# frame 0's supply edge), skip (frames left without an edge) and header
proc ripple_logs::write {path args} {
    variable period
    variable standard
    variable names
    set options [dict merge [dict create phase "" shifts {} schedule $standard \
        vdd 1.2 swing 0.1 first falling skip {} header $names] $args]
    dict with options {}
    set frames $schedule
    set level $vdd
    set count [llength $frames]
    set last [ps [expr {$count * $period}]]

    # Place the pulses and the supply edges
    set tf {}
    set tst {}
    set edges {}
    set times [list 0 $last]
    for {set frame 0} {$frame < $count} {incr frame} {
        set start [expr {$frame * $period}]
        set width [lindex $frames $frame]
        set stretch [expr {16.0 * $width + 5.0}]
        if {[dict exists $shifts $frame]} {
            set stretch [expr {$stretch + [dict get $shifts $frame]}]
        }
        set fall [expr {$start + 14.0 + $width}]
        lappend tf [list [ps [expr {$start + 14.0}]] [ps $fall]]
        lappend tst [list [ps $fall] [ps [expr {$fall + $stretch}]]]
        lappend times [ps $start]
        if {$phase ne "" && $frame ni $skip} {
            lappend edges [ps [expr {$start + $phase}]]
        }
    }
    foreach pulse [concat $tf $tst] {
        foreach event $pulse {
            lappend times [expr {$event - 500}] [expr {$event + 500}]
        }
    }
    foreach edge $edges {
        lappend times [expr {$edge - 500}] [expr {$edge + 500}]
    }
    set times [lsort -integer -unique $times]
    set swing [expr {$phase eq "" ? 0.0 : $swing}]
    if {$first eq "rising"} {
        set swing [expr {-$swing}]
    }

    # Write the header and one row per time
    set lines [list [format " %-15s %-15s %-15s %-15s %-15s" {*}$header]]
    foreach t $times {
        set vdd [supply $level $swing $edges $t]
        set row {}
        foreach value [list [expr {$t * 1e-12}] $vdd [expr {[logic $tf $t] * $vdd}] \
            [expr {[logic $tst $t] * $vdd}] 0.0] {
            append row [format " %.12e " $value]
        }
        lappend lines $row
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}
