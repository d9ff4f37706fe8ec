# Overrange split logs for test_overrange_split.tcl

# Run as tclsh tests/cases/overrange_split_make.tcl [FOLDER]; it writes every
# overrange_split_*.dat in the format of ngspice's wrdata with wr_singlescale
# and wr_vecnames. Logic levels have 1 ns edges centred on each event, so TF
# crosses half supply exactly at its event time and a TST pulse integrates to
# exactly its width. The analog nodes are piecewise linear, with a row at
# every corner.

set here [file dirname [info script]]
set folder [expr {$argc ? [lindex $argv 0] : $here}]
set period 192.0
set schedule {8 8 150 8 177 8 184 8}
set tf_rise 14.0

# Analog levels in V, and slopes in V/us
set vf_start 1.0
set vf_clamp 0.3
set vf_droop 0.0002
set tail_idle 0.71
set decoy_over 0.009
set vst_step 0.1
set vst_late 0.002

# Convert us to integer ps, so that coinciding times merge
proc ps {us} {
    expr {round($us * 1e6)}
}

# Evaluate points {us value ...} at a time in us, held beyond either end
proc sample {points time} {
    set count [expr {[llength $points] / 2}]
    if {$time <= [lindex $points 0]} {
        return [lindex $points 1]
    }
    for {set index 1} {$index < $count} {incr index} {
        set t1 [lindex $points [expr {2 * $index}]]
        if {$time <= $t1} {
            set t0 [lindex $points [expr {2 * $index - 2}]]
            set v0 [lindex $points [expr {2 * $index - 1}]]
            set v1 [lindex $points [expr {2 * $index + 1}]]
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    lindex $points end
}

# Turn pulses {rise fall} in us into logic points from 0 to 1
proc logic {pulses} {
    set points {0.0 0.0}
    foreach pulse $pulses {
        lassign $pulse rise fall
        lappend points [expr {$rise - 0.0005}] 0.0 [expr {$rise + 0.0005}] 1.0 \
            [expr {$fall - 0.0005}] 1.0 [expr {$fall + 0.0005}] 0.0
    }
    return $points
}

# Add a triangular bump of a height at a centre, 2 us wide each side
proc bump {points base centre height} {
    lappend points [expr {$centre - 2.0}] $base $centre [expr {$base + $height}] \
        [expr {$centre + 2.0}] $base
}

# Build both logs of one case. Frames holds, for each in-range frame after
# frame 0, {T_st V_f's fall rate, V_st's slope, V_st's overshoot}; lows holds
# the tail's least level in each out-of-range frame
proc logs {frames lows vdd} {
    global period schedule tf_rise vf_start vf_clamp vf_droop tail_idle decoy_over
    global vst_step vst_late
    set tf {}
    set tst {}
    set cmp {}
    set vf [list 0.0 $vf_start]
    set vst [list 0.0 $vdd]
    set tail [list 0.0 $tail_idle]
    set index 0
    foreach tf_us $schedule {
        set start [expr {$index * $period}]
        set rise [expr {$start + $tf_rise}]
        set fall [expr {$rise + $tf_us}]
        set end [expr {$start + $period}]
        lappend tf [list $rise $fall]

        # Recharge V_f and V_st in PRE, and bump V_st over the supply
        lappend vf [expr {$start + 2.0}] $vf_start $rise $vf_start
        lappend vst [expr {$start + 1.0}] $vdd
        set after_out [expr {$index > 0 && [lindex $schedule $index-1] > 8.0}]
        set shape [expr {[dict exists $frames $index] ? [dict get $frames $index] : [dict get $frames 1]}]
        lassign $shape tst_us rate slope over
        if {!$after_out} {
            set over $decoy_over
        }
        set vst [bump $vst $vdd [expr {$start + 5.0}] $over]

        # Bump V_st again while TF is high, past the window of the overshoot
        set vst [bump $vst $vdd [expr {$rise + 2.0}] $decoy_over]

        if {$tf_us <= 8.0} {
            # Ramp V_f during TF and let it droop after
            set low [expr {$vf_start - $rate * $tf_us}]
            lappend vf $fall $low $end [expr {$low - $vf_droop * ($end - $fall)}]

            # Drop V_st by a fixed step in the first 8 us, ramp it at its
            # slope to 88 us and at a fixed slope after, so that only the
            # span from 8 to 88 us gives the frames' slope ratio
            set settled [expr {$vdd - $vst_step}]
            set window [expr {$settled + 80.0 * $slope}]
            lappend vst $fall $vdd [expr {$fall + 8.0}] $settled [expr {$fall + 88.0}] $window \
                $end [expr {$window - $vst_late * ($end - $fall - 88.0)}]
            lappend tst [list $fall [expr {$fall + $tst_us}]]
            lappend cmp [list [expr {$fall + $tst_us}] [expr {$end - 2.0}]]
        } else {
            # Let V_f rest at the clamp level; TST gives no pulse
            lappend vf [expr {$rise + ($vf_start - $vf_clamp) / $rate}] $vf_clamp $end $vf_clamp
            lappend vst $end $vdd

            # Dip the tail 8 us into PRE and 170 us into the frame
            set tail [bump $tail $tail_idle [expr {$start + 8.0}] [expr {0.03 - $tail_idle}]]
            lappend tail [expr {$start + 160.0}] $tail_idle [expr {$start + 170.0}] [dict get $lows $index] \
                [expr {$start + 180.0}] $tail_idle
        }

        # Slope the tail through frame 1's PRE, dip it in frame 0 and 100 us
        # into each frame after an out-of-range one
        if {$index == 1} {
            lappend tail [expr {$start - 2.0}] $tail_idle $start 0.70 [expr {$start + 20.0}] 0.74 \
                [expr {$start + 22.0}] $tail_idle
        } elseif {$index == 0} {
            set tail [bump $tail $tail_idle 100.0 [expr {0.01 - $tail_idle}]]
        } elseif {$after_out} {
            set tail [bump $tail $tail_idle [expr {$start + 100.0}] [expr {0.02 - $tail_idle}]]
        }
        incr index
    }
    set last [expr {[llength $schedule] * $period}]
    lappend tail $last $tail_idle

    set frames_log [render {v(vdd) v(tf) v(tst) v(xdut.cmp)} $vdd $last \
        [list [logic $tf] [logic $tst] [logic $cmp]] $vdd]
    set nodes_log [render {v(vdd) v(xdut.vf) v(xdut.vst) v(xdut.xcmp_s)} $vdd $last \
        [list $vf $vst $tail] 1.0]
    list $frames_log $nodes_log
}

# Render curves as the text of a wrdata log, a row at each of their corners
proc render {names vdd last curves scale} {
    set times [list 0 [ps $last]]
    foreach curve $curves {
        foreach {time value} $curve {
            if {$time <= $last} {lappend times [ps $time]}
        }
    }
    set times [lsort -integer -unique $times]
    set lines [list [format " %-19s %-19s %-19s %-19s %-19s" time {*}$names]]
    foreach time $times {
        set us [expr {$time * 1e-6}]
        set row [format " %.12e " [expr {$time * 1e-12}]]
        append row [format " %.12e " $vdd]
        foreach curve $curves {
            append row [format " %.12e " [expr {[sample $curve $us] * $scale}]]
        }
        lappend lines $row
    }
    return [join $lines \n]\n
}

proc write {name text} {
    global folder
    set handle [open [file join $folder overrange_split_$name.dat] w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote overrange_split_$name.dat"
}

# Worst rest, least tail and largest overshoot after the first schedule, at 1.2 V
set reference {144.0 0.05 -0.0045 0.0}
lassign [logs [dict create 0 $reference 1 $reference \
    3 {143.952 0.0501 -0.0045045 0.006} \
    5 {144.336 0.0502 -0.004509 0.005} \
    7 {144.248 0.05015 -0.00450675 0.004}] {2 0.05 4 0.08 6 0.09} 1.2] first_frames first_nodes
write first_frames $first_frames
write first_nodes $first_nodes

# The same after the last schedule, at 1.26 V
lassign [logs [dict create 0 $reference 1 $reference \
    3 {144.248 0.05015 -0.00450675 0.004} \
    5 {144.112 0.0502 -0.004509 0.005} \
    7 {144.272 0.0501 -0.0045045 0.006}] {2 0.09 4 0.08 6 0.05} 1.26] frames nodes
write last_frames $frames
write last_nodes $nodes

# Broken nodes logs, cut from the first case
set lines [split [string trimright $first_nodes \n] \n]
set header [lindex $lines 0]
set rows [lrange $lines 1 end]
set middle [expr {[llength $rows] / 2}]
set row [regexp -all -inline {\S+} [lindex $rows $middle]]
write garbled_nodes [join [list $header {*}[lreplace $rows $middle $middle [join [lreplace $row 2 2 low] "  "]]] \n]\n
write header_nodes [join [list [string map {v(xdut.vf) v(xdut.vst) v(xdut.vst) v(xdut.vf)} $header] {*}$rows] \n]\n
write schematic_nodes [join [list [string map {v(xdut.xcmp_s) v(xdut.xcmp.s)} $header] {*}$rows] \n]\n
set kept [lmap line $rows {expr {[lindex $line 0] * 1e6 <= 1400.0 ? $line : [continue]}}]
write short_nodes [join [list $header {*}$kept] \n]\n
write late_nodes [join [list $header {*}[lrange $rows 1 end]] \n]\n
write empty_nodes ""

# A garbled frames log, cut from the first case
set lines [split [string trimright $first_frames \n] \n]
set middle [expr {[llength $lines] / 2}]
set row [regexp -all -inline {\S+} [lindex $lines $middle]]
write garbled_frames [join [lreplace $lines $middle $middle [join [lreplace $row 3 3 high] "  "]] \n]\n
