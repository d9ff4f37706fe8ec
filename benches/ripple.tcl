# Supply ripple post-processing

source [file join [file dirname [file normalize [info script]]] frames.tcl]

# Frames of 200 us hold one edge of the 2.5 kHz square wave each
set frames::period 200.0

namespace eval ripple {
    variable header {time v(vdd) v(tf) v(tst) v(xdut.cmp)}
    # Peak-to-peak ripple and how far a log may stray from it, in V
    variable swing 0.1
    variable swing_tolerance 0.001
    # A flat supply moves less than this, and sits this close to the
    # ripple's mid level, in V
    variable flat_tolerance 0.001
    # A supply edge crosses its mid level this close to its phase, in us
    variable phase_tolerance 0.2
    # End of PRE in a frame, in us
    variable pre_end 12.0
}

proc ripple::usage {} {
    error "usage: tclsh benches/ripple.tcl FOLDER PHASE,PHASE,... TF0 TF1 ... (edge phases and T_f of each frame in us)"
}

# Read the edge phases, plain decimals inside a frame
proc ripple::phases {text} {
    variable phase_tolerance
    set phases [split $text ,]
    foreach phase $phases {
        if {![regexp {^[0-9]+(\.[0-9]+)?$} $phase]
            || $phase <= $phase_tolerance || $phase >= $frames::period - $phase_tolerance} {
            error "phase '$phase' is not a number of us inside a frame of $frames::period us"
        }
    }
    if {[llength [lsort -unique -real $phases]] != [llength $phases]} {
        error "phases '$text' repeat"
    }
    return $phases
}

# Tell the edge sense of a frame: frame 0 falls, then the senses alternate
proc ripple::sense {frame} {
    expr {$frame % 2 ? "rising" : "falling"}
}

# List the fitted frames of one sense
proc ripple::members {count sense} {
    set list {}
    for {set frame 1} {$frame < $count} {incr frame} {
        if {[sense $frame] eq $sense} {lappend list $frame}
    }
    return $list
}

# Check the schedule: frame 0 prepares, and each sense needs two T_f
proc ripple::schedule {values} {
    set schedule [frames::schedule sweep $values]
    foreach sense {rising falling} {
        set tfs [lmap frame [members [llength $schedule] $sense] {lindex $schedule $frame}]
        if {[llength [lsort -unique -real $tfs]] < 2} {
            error "the $sense-edge frames need two different T_f, got '$tfs'"
        }
    }
    return $schedule
}

# Read one log and check its names
proc ripple::load {path} {
    variable header
    set names [frames::read_log $path]
    if {$names ne $header} {
        error "$path: the header reads '$names', not '$header'"
    }
}

# Check that the supply of the log just read is flat; return its level
proc ripple::flat_level {path} {
    variable flat_tolerance
    set low [tcl::mathfunc::min {*}$frames::supply]
    set high [tcl::mathfunc::max {*}$frames::supply]
    if {$high - $low > $flat_tolerance} {
        error "$path: the supply moves by [format %.4f [expr {$high - $low}]] V, so it is not the flat reference"
    }
    expr {0.5 * ($low + $high)}
}

# Check the square wave of the log just read against the phase and level
proc ripple::square {path phase level count} {
    variable swing
    variable swing_tolerance
    variable flat_tolerance
    variable phase_tolerance
    set low [tcl::mathfunc::min {*}$frames::supply]
    set high [tcl::mathfunc::max {*}$frames::supply]
    set middle [expr {0.5 * ($low + $high)}]
    if {abs($high - $low - $swing) > $swing_tolerance} {
        error "$path: the supply swings [format %.4f [expr {$high - $low}]] V, not $swing V"
    }
    if {abs($middle - $level) > $flat_tolerance} {
        error "$path: the supply's mid level is [format %.4f $middle] V against [format %.4f $level] V without ripple"
    }

    # Find the crossings of the mid level, as {time sense}
    set edges {}
    set before ""
    foreach t $frames::times vdd $frames::supply {
        set distance [expr {$vdd - $middle}]
        if {$before ne "" && ($distance >= 0.0) != ($before >= 0.0)} {
            set at [expr {$t_before + ($t - $t_before) * $before / ($before - $distance)}]
            lappend edges [list $at [expr {$distance >= 0.0 ? "rising" : "falling"}]]
        }
        set before $distance
        set t_before $t
    }

    # Require one edge per frame at the phase, with the frame's sense
    for {set frame 0} {$frame < $count} {incr frame} {
        set start [expr {$frame * $frames::period}]
        set inside [lmap edge $edges {
            expr {[lindex $edge 0] >= $start && [lindex $edge 0] < $start + $frames::period
                ? $edge : [continue]}
        }]
        if {[llength $inside] != 1} {
            error "$path frame $frame: the supply has [llength $inside] edges, not one"
        }
        lassign [lindex $inside 0] at sense
        if {abs($at - $start - $phase) > $phase_tolerance || $sense ne [sense $frame]} {
            error "$path frame $frame: a $sense supply edge at [format %.4f [expr {$at - $start}]] us, not a [sense $frame] one at $phase us"
        }
    }
}

# Fit T_st against T_f over one sense's frames; return the slope
proc ripple::slope {results frames} {
    set xs [lmap frame $frames {dict get [lindex $results $frame] tf}]
    set ys [lmap frame $frames {dict get [lindex $results $frame] tst}]
    lindex [frames::fit $xs $ys] 0
}

# Name a phase for a figure: 13 as 13us, 13.5 as 13p5us
proc ripple::label {phase} {
    return [string map {. p} $phase]us
}

# Count the frames of a log without exactly one TST pulse
proc ripple::missing {results} {
    llength [lmap result $results {expr {[dict get $result pulses] != 1 ? 1 : [continue]}}]
}

proc ripple::main {argv} {
    variable pre_end
    if {[llength $argv] < 3} usage
    set schedule [lassign $argv folder phases]
    set phases [phases $phases]
    set schedule [schedule $schedule]
    set count [llength $schedule]
    set lines {}
    set figures {}

    # Measure the reference
    set path [file join $folder ripple_flat.dat]
    load $path
    set level [flat_level $path]
    set reference [lindex [frames::measure $schedule] 0]
    set missing [missing $reference]
    set fitted(rising) [members $count rising]
    set fitted(falling) [members $count falling]
    foreach sense {rising falling} {
        set flat($sense) [slope $reference $fitted($sense)]
        lappend lines "flat $sense: factor [frames::fixed $flat($sense) 6]"
        if {$flat($sense) <= 0.0} {
            lappend lines "note: the $sense-edge frames without ripple give a slope that is not positive, so their shifts read 1e6"
        }
    }

    # Measure each phase against it
    set shifts {}
    set worst_tst 0.0
    foreach phase $phases {
        set path [file join $folder ripple_[label $phase].dat]
        load $path
        set results [lindex [frames::measure $schedule] 0]
        square $path $phase $level $count
        incr missing [missing $results]

        # Compare each frame with the same frame without ripple
        for {set frame 1} {$frame < $count} {incr frame} {
            set result [lindex $results $frame]
            set tst [dict get $result tst]
            set tst_flat [dict get [lindex $reference $frame] tst]
            set shift_ns [expr {1000.0 * ($tst - $tst_flat) / $frames::design_factor}]
            set worst_tst [expr {max($worst_tst, abs($shift_ns))}]
            lappend lines [format "phase %s us frame %d %s: tf_us %.4f tst_us %s flat_us %s shift_ns %s" \
                $phase $frame [sense $frame] [dict get $result tf] [frames::fixed $tst 4] \
                [frames::fixed $tst_flat 4] [frames::fixed $shift_ns 4]]
        }

        # Compare each sense's slope with the same frames' without ripple
        foreach sense {rising falling} {
            set factor [slope $results $fitted($sense)]
            if {$flat($sense) > 0.0} {
                set shift [expr {100.0 * ($factor - $flat($sense)) / $flat($sense)}]
            } else {
                set shift 1e6
            }
            lappend shifts $shift
            lappend lines "phase $phase us $sense: factor [frames::fixed $factor 6] shift_pct [frames::fixed $shift 4]"
            lappend figures shift_[label $phase]_${sense}_pct [frames::fixed $shift 4]
        }

        # Name the phase of design review finding 9: a supply drop after
        # PRE, before the TF of every falling-edge frame has ended
        lassign [frames::crossings tf] - tf_falls
        set ends [lmap frame $fitted(falling) {
            expr {[lindex [frames::between $tf_falls [expr {$frame * $frames::period}] \
                [expr {($frame + 1) * $frames::period}]] 0] - $frame * $frames::period}
        }]
        if {$phase > $pre_end && $phase < [tcl::mathfunc::min {*}$ends]} {
            lappend lines "note: phase $phase us drops the supply between the end of PRE and the TF fall (design review, finding 9): shift_[label $phase]_falling_pct"
        }
    }
    set worst [tcl::mathfunc::max {*}[lmap shift $shifts {expr {abs($shift)}}]]
    lappend figures factor_shift_pct [frames::fixed $worst 4] tst_shift_ns [frames::fixed $worst_tst 4] \
        missing_pulses $missing

    # Print only once every figure is known, so a failure prints none
    foreach line $lines {
        puts $line
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[catch {ripple::main $argv} message]} {
    puts stderr "ripple.tcl: $message"
    exit 1
}
