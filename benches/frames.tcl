# Frame bench post-processing

# Frame timing and tolerances, in us
namespace eval frames {
    variable period 192.0
    # Pulses count from 4 us into a frame, inside PRE, where TST is held low
    variable window_start 4.0
    variable tf_tolerance 0.05
    variable end_tolerance 0.001
    # The NOR gate that resets the flip-flop trips below half supply, so TST
    # may fall a few ns before CMP reaches half supply: a TST fall up to this
    # long before a CMP rise is taken as its reset, with no delay
    variable cmp_lead 0.1
    variable in_range 8.0
    # Design factor I_f C_st / (C_f I_st), which refers the overrange error to the input
    variable design_factor 16.0
    variable times {}
    variable supply {}
    variable columns
}

proc frames::usage {} {
    error "usage: tclsh benches/frames.tcl sweep|overrange FILE TF1 TF2 ... (T_f of each frame in us)"
}

# Read the schedule of T_f, one per frame
proc frames::schedule {mode values} {
    set least [expr {$mode eq "sweep" ? 3 : 2}]
    if {[llength $values] < $least} {
        error "$mode needs at least $least frames, got [llength $values]"
    }
    foreach value $values {
        set number [number $value]
        if {$number eq "" || $number <= 0.0} {
            error "T_f '$value' is not a positive number of us"
        }
    }
    return $values
}

# Accept a plain decimal number only: no nan, inf or hexadecimal
proc frames::number {field} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
        return ""
    }
    set value [expr {double($field)}]
    if {abs($value) > 1e300} {return ""}
    return $value
}

# Read a wrdata log: a header of 5 names starting with time, then rows of
# 5 numbers; time is kept in us
proc frames::read_log {path} {
    variable times
    variable supply
    variable columns
    if {[catch {open $path r} handle]} {
        error "cannot read $path: $handle"
    }
    set text [read $handle]
    close $handle

    set header {}
    set lineno 0
    set times {}
    set supply {}
    array set columns {tf {} tst {} cmp {}}
    foreach line [split $text \n] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue

        # Check the header
        if {$header eq ""} {
            if {[llength $fields] != 5 || [lindex $fields 0] ne "time"} {
                error "$path line $lineno: the header is not 5 names starting with time: [string trim $line]"
            }
            set header $fields
            continue
        }

        # Check one row
        if {[llength $fields] != 5} {
            error "$path line $lineno: [llength $fields] fields, not 5"
        }
        set values {}
        foreach field $fields {
            set value [number $field]
            if {$value eq ""} {
                error "$path line $lineno: '$field' is not a number"
            }
            lappend values $value
        }
        lassign $values time vdd tf tst cmp
        set time [expr {$time * 1e6}]

        # ngspice can write two rows at one time stamp at a breakpoint; the
        # zero-width step adds nothing to an integral, so only a decrease is refused
        if {[llength $times] && $time < [lindex $times end]} {
            error "$path line $lineno: time [format %.6f $time] us decreases from [format %.6f [lindex $times end]] us"
        }
        if {$vdd <= 0.0} {
            error "$path line $lineno: v(vdd) is $vdd, not positive"
        }
        lappend times $time
        lappend supply $vdd
        lappend columns(tf) $tf
        lappend columns(tst) $tst
        lappend columns(cmp) $cmp
    }
    if {$header eq ""} {
        error "$path holds no header"
    }
    if {[llength $times] < 2} {
        error "$path holds fewer than 2 rows"
    }
    return $header
}

# Find the index of the last point at or before t, kept below the last point
proc frames::locate {t} {
    variable times
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t >= [lindex $times $high]} {
        return [expr {$high - 1}]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Interpolate a list of values at t, held beyond either end; at a repeated
# time stamp the later row holds
proc frames::at {values t} {
    variable times
    set index [locate $t]
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    if {$t1 > $t0} {
        set fraction [expr {min(1.0, max(0.0, ($t - $t0) / ($t1 - $t0)))}]
    } else {
        set fraction 1.0
    }
    set v0 [lindex $values $index]
    expr {$v0 + ([lindex $values $index+1] - $v0) * $fraction}
}

# Divide a column by the supply, point by point
proc frames::ratio {column} {
    variable supply
    variable columns
    lmap value $columns($column) vdd $supply {expr {$value / $vdd}}
}

# Find the crossings of a column through half the supply, as {rises falls}
proc frames::crossings {column} {
    variable times
    variable supply
    variable columns
    set rises {}
    set falls {}
    set before ""
    foreach t $times value $columns($column) vdd $supply {
        set distance [expr {$value - 0.5 * $vdd}]
        if {$before ne "" && ($distance >= 0.0) != ($before >= 0.0)} {
            set at [expr {$t_before + ($t - $t_before) * $before / ($before - $distance)}]
            if {$distance >= 0.0} {
                lappend rises $at
            } else {
                lappend falls $at
            }
        }
        set before $distance
        set t_before $t
    }
    list $rises $falls
}

# Tell whether a column is at or above half the supply at t
proc frames::high {column t} {
    variable supply
    variable columns
    expr {[at $columns($column) $t] >= 0.5 * [at $supply $t]}
}

# Integrate values over [a, b] by the trapezoid rule on the log's own points
proc frames::integral {values a b} {
    variable times
    set a [expr {max($a, [lindex $times 0])}]
    set b [expr {min($b, [lindex $times end])}]
    if {$b <= $a} {
        return 0.0
    }
    set index [expr {[locate $a] + 1}]
    set t_before $a
    set v_before [at $values $a]
    set sum 0.0
    set count [llength $times]
    while {$index < $count && [lindex $times $index] < $b} {
        set t [lindex $times $index]
        set value [lindex $values $index]
        set sum [expr {$sum + 0.5 * ($t - $t_before) * ($value + $v_before)}]
        set t_before $t
        set v_before $value
        incr index
    }
    expr {$sum + 0.5 * ($b - $t_before) * ([at $values $b] + $v_before)}
}

# Times of a list inside [a, b)
proc frames::between {list a b} {
    lmap t $list {expr {$t >= $a && $t < $b ? $t : [continue]}}
}

# Measure every frame: T_f, T_st, TST pulses and falls, CMP rises
proc frames::measure {schedule} {
    variable period
    variable cmp_lead
    variable window_start
    variable tf_tolerance
    variable end_tolerance
    variable times
    set count [llength $schedule]
    set last [lindex $times end]
    if {[lindex $times 0] > $end_tolerance} {
        error "the log starts at [format %.4f [lindex $times 0]] us, after the first frame's start"
    }
    if {$last < $count * $period - $end_tolerance} {
        error "the log ends at [format %.4f $last] us, before the last scheduled frame ends at [format %.4f [expr {$count * $period}]] us"
    }

    set tf_ratio [ratio tf]
    set tst_ratio [ratio tst]
    lassign [crossings tst] tst_rises tst_falls
    lassign [crossings cmp] cmp_rises cmp_falls

    # Refuse TF pulses past the schedule: the log holds more frames than it names
    set beyond [integral $tf_ratio [expr {$count * $period}] $last]
    if {$beyond > $tf_tolerance} {
        error "TF is high for [format %.4f $beyond] us after the last scheduled frame, so the log does not belong to this schedule"
    }

    # A TF pulse still high at a frame's end belongs to the frame in which
    # it rose: find how long it stays high into the next frame
    lassign [crossings tf] - tf_falls
    set spills {0.0}
    for {set frame 1} {$frame <= $count} {incr frame} {
        set boundary [expr {$frame * $period}]
        set spill 0.0
        if {$boundary < $last && [high tf $boundary]} {
            set fall [lindex [lmap t $tf_falls {expr {$t > $boundary ? $t : [continue]}}] 0]
            if {$fall eq ""} {
                set fall $last
            }
            set spill [integral $tf_ratio $boundary $fall]
        }
        lappend spills $spill
    }

    set results {}
    set notes {}
    for {set frame 0} {$frame < $count} {incr frame} {
        set start [expr {$frame * $period}]
        set end [expr {$start + $period}]
        set window [expr {$start + $window_start}]

        # Check T_f against the schedule
        set tf [expr {[integral $tf_ratio $start $end] - [lindex $spills $frame]
            + [lindex $spills $frame+1]}]
        if {[lindex $spills $frame+1] > $tf_tolerance} {
            lappend notes "note: frame $frame: TF is still high at the frame end and falls [format %.4f [lindex $spills $frame+1]] us into the next frame"
        }
        set scheduled [lindex $schedule $frame]
        if {abs($tf - $scheduled) > $tf_tolerance} {
            error "frame $frame: T_f reads [format %.4f $tf] us against $scheduled us scheduled, so the log does not belong to this schedule"
        }

        # Count pulses and falls in the window
        set tst [integral $tst_ratio $window $end]
        set pulses [llength [between $tst_rises $window $end]]
        set falls [between $tst_falls $window $end]
        set fall [expr {[llength $falls] ? [lindex $falls end] - $start : 0.0}]

        # Follow a pulse past the frame end into the next PRE, so that a
        # clipped TST reads late rather than as no fall
        if {[high tst [expr {min($end, $last)}]]} {
            set stop [expr {max($end, min($end + $window_start, $last))}]
            set next [lindex [between $tst_falls $end $stop] 0]
            if {$next ne ""} {
                lappend falls $next
                set fall [expr {$next - $start}]
                lappend notes "note: frame $frame: TST is still high at the frame end and falls [format %.4f [expr {$next - $end}]] us into the next frame"
            } else {
                set fall [expr {$stop - $start}]
                lappend notes "note: frame $frame: TST is still high at the frame end and does not fall before [format %.4f $fall] us, which fall_us reads"
            }
        }

        # Pair each CMP rise with the next TST fall, or one just before it
        set delays {}
        foreach rise [between $cmp_rises $window $end] {
            foreach candidate $falls {
                if {$candidate >= $rise - $cmp_lead} {
                    lappend delays [expr {max(0.0, $candidate - $rise)}]
                    break
                }
            }
        }
        lappend results [dict create tf $tf tst $tst pulses $pulses fall $fall delays $delays]
    }
    list $results $notes $cmp_falls
}

# Find the margin of CMP's recovery before frame 1's TF fall
proc frames::recovery {cmp_falls} {
    variable period
    lassign [crossings tf] - tf_falls
    set start $period
    set end [expr {2 * $period}]
    set tf_fall [lindex [between $tf_falls $start $end] end]
    if {$tf_fall eq ""} {
        error "frame 1: TF does not fall, so CMP's recovery cannot be measured"
    }
    if {[high cmp $tf_fall]} {
        set next [lindex [lmap t $cmp_falls {expr {$t > $tf_fall && $t < $end ? $t : [continue]}}] 0]
        if {$next eq ""} {
            set next $end
        }
        return [expr {$tf_fall - $next}]
    }
    set previous [lindex [between $cmp_falls $start $tf_fall] end]
    if {$previous eq ""} {
        set previous $start
    }
    expr {$tf_fall - $previous}
}

# Fit a least-squares line, return {slope intercept residuals}
proc frames::fit {xs ys} {
    set n [llength $xs]
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
    }
    if {$sxx < 1e-12} {
        error "the fit needs two different T_f in frames 1 onwards"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$y_mean - $slope * $x_mean}]
    set residuals [lmap x $xs y $ys {expr {$y - $intercept - $slope * $x}}]
    list $slope $intercept $residuals
}

# Format a value with fixed decimals, never as -0
proc frames::fixed {value digits} {
    set text [format %.${digits}f $value]
    if {$text == 0} {
        set text [format %.${digits}f 0.0]
    }
    return $text
}

proc frames::main {argv} {
    variable in_range
    variable design_factor
    if {[llength $argv] < 2} usage
    set argv [lassign $argv mode path]
    if {$mode ni {sweep overrange}} usage
    set schedule [schedule $mode $argv]
    read_log $path
    lassign [measure $schedule] results notes cmp_falls
    set count [llength $schedule]
    set lines {}

    # List each frame
    set frame 0
    foreach result $results {
        dict with result {
            lappend lines [format "frame %d: tf_us %.4f tst_us %s pulses %d fall_us %s" \
                $frame $tf [fixed $tst 4] $pulses [fixed $fall 4]]
        }
        incr frame
    }
    lappend lines {*}$notes
    set figures {}

    if {$mode eq "sweep"} {
        # Fit frames 1 onwards; frame 0 only prepares frame 1
        set xs [lmap result [lrange $results 1 end] {dict get $result tf}]
        set ys [lmap result [lrange $results 1 end] {dict get $result tst}]
        lassign [fit $xs $ys] slope intercept residuals
        set worst [tcl::mathfunc::max {*}[lmap residual $residuals {expr {abs($residual)}}]]
        if {$slope > 0.0} {
            set inl [fixed [expr {1000.0 * $worst / $slope}] 4]
        } else {
            set inl 1e6
            lappend lines "note: the slope of T_st against T_f is [fixed $slope 6], not positive, so inl_ns reads 1e6"
        }

        # Count frames without exactly one pulse, frame 0 included
        set missing 0
        set latest 0.0
        set delays {}
        foreach result $results {
            if {[dict get $result pulses] != 1} {incr missing}
            set latest [expr {max($latest, [dict get $result fall])}]
            lappend delays {*}[dict get $result delays]
        }
        if {[llength $delays]} {
            set delay [fixed [tcl::mathfunc::max {*}$delays] 4]
        } else {
            set delay 1e6
            lappend lines "note: no frame has a CMP rise followed by a TST fall, so cmp_to_tst_us reads 1e6"
        }
        set margin [recovery $cmp_falls]

        lappend figures factor [fixed $slope 8] pedestal_us [fixed $intercept 4] inl_ns $inl \
            tst_fall_us [fixed $latest 4] missing_pulses $missing \
            recovery_margin_us [fixed $margin 4] cmp_to_tst_us $delay
    } else {
        # Compare the frame after each out-of-range frame with frame 1,
        # which has the same T_f, and keep the worst
        set first [lindex $schedule 1]
        if {$first > $in_range} {
            error "overrange needs frame 1 in range, as the reference, got $first us"
        }
        set errors {}
        for {set frame 2} {$frame < $count} {incr frame} {
            set tf [lindex $schedule $frame]
            if {$tf <= $in_range} continue
            set next [expr {$frame + 1}]
            if {$next >= $count || [lindex $schedule $next] != $first} {
                error "overrange needs frame 1's T_f ($first us) after the out-of-range frame $frame, got '[lindex $schedule $next]'"
            }
            set difference [expr {[dict get [lindex $results $next] tst] - [dict get [lindex $results 1] tst]}]
            set error [expr {1000.0 * abs($difference) / $design_factor}]
            lappend errors $error
            lappend lines [format "frame %d: error_ns %s after T_f %s us" $next [fixed $error 4] $tf]
        }
        if {![llength $errors]} {
            error "overrange needs an out-of-range frame (T_f above $in_range us) after frame 1"
        }
        set error_ns [tcl::mathfunc::max {*}$errors]

        # Count in-range frames without exactly one pulse
        set missing 0
        foreach result $results tf $schedule {
            if {$tf <= $in_range && [dict get $result pulses] != 1} {incr missing}
        }
        lappend figures tst_error_ns [fixed $error_ns 4] missing_pulses $missing
    }

    # Print only once every figure is known, so a failure prints none
    foreach line $lines {
        puts $line
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

# Run main only when tclsh was started with this script, so that other
# benches can source its procs
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {frames::main $argv} message]} {
        puts stderr "frames.tcl: $message"
        exit 1
    }
}
