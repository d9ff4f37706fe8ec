# Overrange error split

source [file join [file dirname [info script]] frames.tcl]

namespace eval overrange_split {
    variable header {time v(vdd) v(xdut.vf) v(xdut.vst) v(xdut.xcmp_s)}
    # V_st's slope is read over this span after a TF fall, in us, clear of
    # the step when the I_st switch closes and of the comparator's trip
    variable slope_start 8.0
    variable slope_end 88.0
    # The tail's idle value is read this long before frame 1's TF rise, in us
    variable idle_lead 4.0
}

proc overrange_split::usage {} {
    error "usage: tclsh benches/overrange_split.tcl FRAMES NODES TF0 TF1 ... (T_f of each frame in us)"
}

# List the out-of-range frames after frame 1, with the checks of frames.tcl's overrange
proc overrange_split::out_of_range {schedule} {
    set first [lindex $schedule 1]
    if {$first > $frames::in_range} {
        error "overrange needs frame 1 in range, as the reference, got $first us"
    }
    set count [llength $schedule]
    set found {}
    for {set frame 2} {$frame < $count} {incr frame} {
        if {[lindex $schedule $frame] <= $frames::in_range} continue
        set next [expr {$frame + 1}]
        if {$next >= $count || [lindex $schedule $next] != $first} {
            error "overrange needs frame 1's T_f ($first us) after the out-of-range frame $frame, got '[lindex $schedule $next]'"
        }
        lappend found $frame
    }
    if {![llength $found]} {
        error "overrange needs an out-of-range frame (T_f above $frames::in_range us) after frame 1"
    }
    return $found
}

# Find each frame's TF rise and the first TF fall after it, as {rise fall}
proc overrange_split::edges {count} {
    lassign [frames::crossings tf] rises falls
    set edges {}
    for {set frame 0} {$frame < $count} {incr frame} {
        set start [expr {$frame * $frames::period}]
        set inside [frames::between $rises $start [expr {$start + $frames::period}]]
        if {[llength $inside] != 1} {
            error "frame $frame: TF rises [llength $inside] times, not once"
        }
        set rise [lindex $inside 0]
        set fall [lindex [lmap t $falls {expr {$t > $rise ? $t : [continue]}}] 0]
        if {$fall eq ""} {
            error "frame $frame: TF does not fall after its rise at [format %.4f $rise] us"
        }
        lappend edges [list $rise $fall]
    }
    return $edges
}

# Read the nodes log and check that it covers the schedule
proc overrange_split::read_nodes {path count} {
    variable header
    set names [frames::read_log $path]
    if {$names ne $header} {
        error "$path: the header reads '$names', not '$header'"
    }
    set first [lindex $frames::times 0]
    set last [lindex $frames::times end]
    set end [expr {$count * $frames::period}]
    if {$first > $frames::end_tolerance} {
        error "$path starts at [format %.4f $first] us, after the first frame's start"
    }
    if {$last < $end - $frames::end_tolerance} {
        error "$path ends at [format %.4f $last] us, before the last scheduled frame ends at [format %.4f $end] us"
    }
}

# Find the least or the greatest of values over [a, b], the ends interpolated
proc overrange_split::extreme {function values a b} {
    set found [tcl::mathfunc::$function [frames::at $values $a] [frames::at $values $b]]
    set index [expr {[frames::locate $a] + 1}]
    set count [llength $frames::times]
    while {$index < $count && [lindex $frames::times $index] < $b} {
        set found [tcl::mathfunc::$function $found [lindex $values $index]]
        incr index
    }
    return $found
}

proc overrange_split::main {argv} {
    variable slope_start
    variable slope_end
    variable idle_lead
    if {[llength $argv] < 2} usage
    set schedule [frames::schedule overrange [lassign $argv frames_path nodes_path]]
    set count [llength $schedule]
    set pairs [out_of_range $schedule]

    # Measure T_st and the TF edges on the frames log
    frames::read_log $frames_path
    set results [lindex [frames::measure $schedule] 0]
    set edges [edges $count]

    # Read the nodes log, whose columns read_log files under the frames log's names
    read_nodes $nodes_path $count
    set vf $frames::columns(tf)
    set vst $frames::columns(tst)
    set tail $frames::columns(cmp)
    set over [lmap value $vst vdd $frames::supply {expr {$value - $vdd}}]

    # Take V_f's drop and V_st's slope in each frame
    set drops {}
    set slopes {}
    foreach edge $edges {
        lassign $edge rise fall
        lappend drops [expr {[frames::at $vf $rise] - [frames::at $vf $fall]}]
        set early [frames::at $vst [expr {$fall + $slope_start}]]
        set late [frames::at $vst [expr {$fall + $slope_end}]]
        lappend slopes [expr {($late - $early) / ($slope_end - $slope_start)}]
    }

    # Take frame 1 as the reference
    set tf_first [expr {double([lindex $schedule 1])}]
    set tst_first [dict get [lindex $results 1] tst]
    set drop_first [lindex $drops 1]
    set slope_first [lindex $slopes 1]
    if {$drop_first <= 0.0} {
        error "frame 1: V_f rises by [frames::fixed [expr {-$drop_first}] 6] V while TF is high, so I_f's share cannot be split off"
    }
    if {$slope_first >= 0.0} {
        error "frame 1: V_st does not fall during its TST ramp (slope [frames::fixed $slope_first 8] V/us), so I_st's share cannot be split off"
    }
    set idle [frames::at $tail [expr {[lindex $edges 1 0] - $idle_lead}]]

    # Split the error of the frame after each out-of-range frame
    set lines {}
    set rests {}
    set lows {}
    set overs {}
    foreach frame $pairs {
        set next [expr {$frame + 1}]
        set error [expr {1000.0 * ([dict get [lindex $results $next] tst] - $tst_first) / $frames::design_factor}]
        set if_part [expr {1000.0 * $tf_first * ([lindex $drops $next] / $drop_first - 1.0)}]
        set ist_part [expr {-1000.0 * $tst_first * ([lindex $slopes $next] / $slope_first - 1.0) / $frames::design_factor}]
        set rest [expr {$error - $if_part - $ist_part}]
        set next_start [expr {$next * $frames::period}]
        set low [extreme min $tail [lindex $edges $frame 0] $next_start]
        set over_mv [expr {1000.0 * [extreme max $over $next_start [lindex $edges $next 0]]}]
        lappend rests [expr {abs($rest)}]
        lappend lows $low
        lappend overs $over_mv
        lappend lines [format "frame %d after T_f %s us: error_ns %s if_ns %s ist_ns %s rest_ns %s tail_low_v %s tail_idle_v %s vst_over_mv %s" \
            $next [lindex $schedule $frame] [frames::fixed $error 4] [frames::fixed $if_part 4] \
            [frames::fixed $ist_part 4] [frames::fixed $rest 4] [frames::fixed $low 4] \
            [frames::fixed $idle 4] [frames::fixed $over_mv 3]]
    }

    # Print only once every figure is known, so a failure prints none
    foreach line $lines {
        puts $line
    }
    puts "worst_rest_ns = [frames::fixed [tcl::mathfunc::max {*}$rests] 4]"
    puts "tail_low_v = [frames::fixed [tcl::mathfunc::min {*}$lows] 4]"
    puts "vst_over_mv = [frames::fixed [tcl::mathfunc::max {*}$overs] 3]"
}

if {[catch {overrange_split::main $argv} message]} {
    puts stderr "overrange_split.tcl: $message"
    exit 1
}
