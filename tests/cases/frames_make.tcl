# Frame logs for test_frames.tcl

# Run as tclsh tests/cases/frames_make.tcl [FOLDER]; it writes every
# frames_*.dat in the format of ngspice's wrdata with wr_singlescale and
# wr_vecnames. Waveforms are piecewise linear with 1 ns edges centred on each
# event, so a pulse integrates to exactly its width and crosses half supply
# exactly at its event time.

set here [file dirname [info script]]
set folder [expr {$argc ? [lindex $argv 0] : $here}]
set period 192.0
set sweep {8 0.5 1 2 3 4 5 6 7 8}

# Build one frame: TST from the TF fall for T_st, CMP from the TST fall to
# 1 us into the next frame's PRE
proc frame {tf tst} {
    set fall [expr {6.0 + $tf}]
    if {$tst == 0} {
        return [dict create tf $tf tst {} cmp {}]
    }
    set end [expr {$fall + $tst}]
    dict create tf $tf tst [list [list $fall $end]] cmp [list [list $end 193.0]]
}

# Build a sweep with T_st = 16 T_f + 5 us plus the given shifts, by frame
proc sweep_frames {{shifts {}}} {
    global sweep
    set frames {}
    set index 0
    foreach tf $sweep {
        set tst [expr {16.0 * $tf + 5.0}]
        if {[dict exists $shifts $index]} {
            set tst [expr {$tst + [dict get $shifts $index]}]
        }
        lappend frames [frame $tf $tst]
        incr index
    }
    return $frames
}

# Replace one key of frame index
proc patch {frames index key value} {
    set one [lindex $frames $index]
    dict set one $key $value
    lset frames $index $one
    return $frames
}

# Move frame index's CMP rise earlier by delay
proc cmp_early {frames index delay} {
    set one [lindex $frames $index]
    lassign [lindex [dict get $one cmp] 0] rise fall
    dict set one cmp [list [list [expr {$rise - $delay}] $fall]]
    lset frames $index $one
    return $frames
}

# Convert us to integer ps, so that coinciding times merge
proc ps {us} {
    expr {round($us * 1e6)}
}

# Turn pulses {rise fall [edge]} in us into points {ps level}, starting
# low; a fall past the end of the log is left out, so the level holds
proc points {pulses last} {
    set list [list 0 0.0]
    foreach pulse $pulses {
        lassign $pulse rise fall edge
        set half [expr {$edge eq "" ? 500 : [ps $edge] / 2}]
        lappend list [expr {[ps $rise] - $half}] 0.0 [expr {[ps $rise] + $half}] 1.0
        if {[ps $fall] + $half <= $last} {
            lappend list [expr {[ps $fall] - $half}] 1.0 [expr {[ps $fall] + $half}] 0.0
        }
    }
    return $list
}

# Evaluate points at sorted times by linear interpolation
proc sample {points times} {
    set values {}
    set index 0
    set count [expr {[llength $points] / 2}]
    foreach time $times {
        while {$index < $count - 1 && [lindex $points [expr {2 * $index + 2}]] <= $time} {
            incr index
        }
        lassign [lrange $points [expr {2 * $index}] [expr {2 * $index + 3}]] t0 v0 t1 v1
        if {$t1 eq "" || $time <= $t0} {
            lappend values $v0
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($time - $t0) / double($t1 - $t0)}]
        }
    }
    return $values
}

# Collect the pulses of every frame in absolute time
proc absolute {frames} {
    global period
    set pulses [dict create tf {} tst {} cmp {}]
    set index 0
    foreach one $frames {
        set start [expr {$index * $period}]
        dict lappend pulses tf [list [expr {$start + 6.0}] [expr {$start + 6.0 + [dict get $one tf]}]]
        foreach key {tst cmp} {
            foreach pulse [dict get $one $key] {
                lassign $pulse rise fall edge
                dict lappend pulses $key [list [expr {$start + $rise}] [expr {$start + $fall}] {*}$edge]
            }
        }
        incr index
    }
    return $pulses
}

# Render frames as the text of a wrdata log; steps of the supply are given
# as {time volts} in us, and every logic level follows the supply
proc render {frames {vdd 1.2} {steps {}}} {
    global period
    set count [llength $frames]
    set last [ps [expr {$count * $period}]]

    set pulses [absolute $frames]
    set supply [list 0 $vdd]
    foreach step $steps {
        lassign $step time volts
        lappend supply [expr {[ps $time] - 500}] [lindex $supply end] [expr {[ps $time] + 500}] $volts
    }

    # Merge the edge points with the frame boundaries
    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [ps [expr {$index * $period}]]
    }
    set curves {}
    foreach key {tf tst cmp} {
        set curve [points [dict get $pulses $key] $last]
        lappend curves $curve
        foreach {time level} $curve {
            if {$time <= $last} {lappend times $time}
        }
    }
    foreach {time volts} $supply {
        lappend times $time
    }
    set times [lsort -integer -unique $times]

    # Write the header and one row per time
    set columns [lmap curve $curves {sample $curve $times}]
    set lines [list [format " %-15s %-15s %-15s %-15s %-15s" time v(vdd) v(tf) v(tst) v(xdut.cmp)]]
    set levels [sample $supply $times]
    foreach time $times vdd $levels tf [lindex $columns 0] tst [lindex $columns 1] cmp [lindex $columns 2] {
        set row {}
        foreach value [list [expr {$time * 1e-12}] $vdd [expr {$tf * $vdd}] [expr {$tst * $vdd}] [expr {$cmp * $vdd}]] {
            append row [format " %.8e " $value]
        }
        lappend lines $row
    }
    return [join $lines \n]\n
}

proc write {name text} {
    global folder
    set handle [open [file join $folder frames_$name.dat] w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote frames_$name.dat"
}

# Ideal sweep, at 1.2 V and at 1.26 V
set ideal [render [sweep_frames]]
write ideal $ideal
write vdd126 [render [sweep_frames] 1.26]

# One point moved at the input (16 x the move at the output), at T_f = 4 us
foreach {name shift} {moved300 4.8 moved240 3.84 moved282 4.512 moved280 4.48} {
    write $name [render [sweep_frames [list 5 $shift]]]
}

# Two residuals of either sign, the larger early or late
write order_early [render [sweep_frames {2 -3.2 8 1.6}]]
write order_late [render [sweep_frames {2 1.6 8 -3.2}]]

# Missing and doubled pulses
write nopulse_one [render [patch [patch [sweep_frames] 4 tst {}] 4 cmp {}]]
write nopulse_first [render [patch [patch [sweep_frames] 0 tst {}] 0 cmp {}]]
set frames {}
foreach tf $sweep {
    lappend frames [frame $tf 0]
}
write nopulse_all [render $frames]
write twopulse [render [patch [sweep_frames] 3 tst {{8.0 20.0} {25.0 45.0}}]]

# Recovery: CMP falls after, 0.9 us before and 1.1 us before frame 1's TF
# fall at 6.5 us; while CMP is high at the TF fall TST does not rise
set late [patch [sweep_frames] 0 cmp {{147.0 199.3}}]
write recovery_late [render [patch [patch $late 1 tst {}] 1 cmp {}]]
write recovery_0p9 [render [patch [sweep_frames] 0 cmp {{147.0 197.6}}]]
write recovery_1p1 [render [patch [sweep_frames] 0 cmp {{147.0 197.4}}]]

# CMP falls over 2 us, centred 1 us before the TF fall, while the supply
# sits at 1.1 V: the crossing at half of 1.1 V gives exactly 1 us
write recovery_ripple [render [patch [sweep_frames] 0 cmp {{147.0 197.5 2.0}}] 1.2 {{195.0 1.1} {199.0 1.2}}]

# CMP glitches high from 4.5 to 4.7 us into frame 1, after its fall at 1 us
write recovery_glitch [render [patch [sweep_frames] 1 cmp {{4.5 4.7} {19.5 193.0}}]]

# Latest TST fall, the larger in frame 1 or in the last frame, both near 180 us
write fall_first [render [sweep_frames {1 161.0 9 32.5}]]
write fall_last [render [sweep_frames {1 160.0 9 33.5}]]

# CMP before the TST fall, the larger delay in frame 2 or in frame 8
write cmp_first [render [cmp_early [cmp_early [sweep_frames] 2 10.2] 8 9.8]]
write cmp_last [render [cmp_early [cmp_early [sweep_frames] 2 9.8] 8 10.2]]

# CMP reaching half supply after the TST fall in every frame, as where the
# NOR gate trips lower: 50 ns late reads as no delay, 150 ns late as no pair
proc cmp_late {delay} {
    set frames [sweep_frames]
    for {set index 0} {$index < [llength $frames]} {incr index} {
        set frames [cmp_early $frames $index [expr {-$delay}]]
    }
    return $frames
}
write cmp_after50 [render [cmp_late 0.05]]
write cmp_after150 [render [cmp_late 0.15]]

# CMP rising 0.5 us after the TST fall in frame 4 alone: TST ended without
# CMP in that frame, which the reader should report
write cmp_unpaired [render [cmp_early [sweep_frames] 4 -0.5]]

# TST past the frame end: ended by the next PRE, or by the end of the log
write clipped_middle [render [patch [patch [sweep_frames] 5 tst {{10.0 192.01}}] 5 cmp {}]]
write clipped_last [render [patch [patch [sweep_frames] 9 tst {{14.0 200.0}}] 9 cmp {}]]

# Overrange: T_f = 150 us, its TST ended by the next PRE, then the last
# frame's T_st longer or shorter than frame 1's
proc overrange_frames {shift} {
    set frames [list [frame 8 133.0] [frame 8 133.0]]
    lappend frames [dict create tf 150 tst {{156.0 192.01}} cmp {}]
    lappend frames [frame 8 [expr {133.0 + $shift}]]
    lset frames 1 [dict replace [lindex $frames 1] cmp {{147.0 192.5}}]
    return $frames
}
foreach {name shift} {
    over_250 4.0 over_256 4.1 over_244 3.9 over_short250 -4.0 over_short256 -4.1
} {
    write $name [render [overrange_frames $shift]]
}
write over_nopulse [render [patch [patch [overrange_frames 0] 3 tst {}] 3 cmp {}]]
write over_oor_nopulse [render [patch [overrange_frames 4.0] 2 tst {}]]
set frames [overrange_frames 0]
lset frames 1 [frame 4 69.0]
write over_unequal [render $frames]

# Three out-of-range frames, each followed by an 8 us frame with its T_st
# shifted by the given us: 150 us, its TST ended by the next PRE; 185 us,
# whose TF falls 1 us before the next frame; 188 us, whose TF falls 2 us
# into the next frame's PRE, where TST gives no pulse
proc overrange_schedules {shifts} {
    set frames [list [frame 8 133.0] [frame 8 133.0]]
    foreach out {
        {tf 150 tst {{156.0 192.01}} cmp {}}
        {tf 185 tst {{191.0 192.01}} cmp {}}
        {tf 188 tst {} cmp {}}
    } shift $shifts {
        lappend frames $out [frame 8 [expr {133.0 + $shift}]]
    }
    return $frames
}

# Worst error after the first schedule (256.25 ns, then 243.75 and 125 ns),
# then after the last (243.75, 125, then 256.25 ns)
write over_worst_first [render [overrange_schedules {4.1 -3.9 2.0}]]
write over_worst_last [render [overrange_schedules {3.9 -2.0 -4.1}]]

# Schedules that overrange refuses: the 185 us frame last, or followed by
# 4 us, and frame 1 out of range
write over_oor_last [render [lrange [overrange_schedules {0 0 0}] 0 4]]
set frames [overrange_schedules {0 0 0}]
lset frames 5 [frame 4 69.0]
write over_oor_then4 [render $frames]
write over_oor_first [render [lreplace [overrange_frames 0] 1 1]]

# Schedules that the fit or the log cannot serve
write flat [render [list [frame 8 133.0] [frame 4 69.0] [frame 4 69.0]]]

# Broken logs, cut from the ideal sweep
set lines [split [string trimright $ideal \n] \n]
set header [lindex $lines 0]
set rows [lrange $lines 1 end]
set middle [expr {[llength $rows] / 2}]
write empty ""
write noheader [join $rows \n]\n
write header [join [list [string map {" time " " t    "} $header] {*}$rows] \n]\n
write columns [join [lmap line $lines {join [lrange [regexp -all -inline {\S+} $line] 0 3] "  "}] \n]\n
write extra [join [lreplace $lines $middle $middle "[lindex $lines $middle] 1.20000000e+00"] \n]\n
set row [regexp -all -inline {\S+} [lindex $lines $middle]]
write garbled [join [lreplace $lines $middle $middle [join [lreplace $row 3 3 high] "  "]] \n]\n
write nan [join [lreplace $lines $middle $middle [join [lreplace $row 3 3 nan] "  "]] \n]\n
write novdd [join [lreplace $lines $middle $middle [join [lreplace $row 1 1 0.00000000e+00] "  "]] \n]\n
set swapped [lreplace $lines $middle [expr {$middle + 1}] [lindex $lines [expr {$middle + 1}]] [lindex $lines $middle]]
write backwards [join $swapped \n]\n

# Cut in the middle of the last frame, at a row and inside a row
set kept [list $header]
foreach line $rows {
    if {[lindex $line 0] * 1e6 > 9 * $period + 80.0} break
    lappend kept $line
}
write truncated [join $kept \n]\n
set cut [lindex $rows [expr {[llength $kept] - 1}]]
write cutrow "[join $kept \n]\n[string range $cut 0 40]"

# Start after time 0
write late [join [list $header {*}[lrange $rows 1 end]] \n]\n

# Start or end 0.9 ns and 1.1 ns off, against the 1 ns allowed
proc shift_row {row time} {
    set fields [regexp -all -inline {\S+} $row]
    join [lreplace $fields 0 0 [format %.8e $time]] "  "
}
foreach {name seconds} {start_inside 0.9e-9 start_past 1.1e-9} {
    write $name [join [list $header [shift_row [lindex $rows 0] $seconds] {*}[lrange $rows 1 end]] \n]\n
}
foreach {name seconds} {end_inside 1919.9991e-6 end_past 1919.9989e-6} {
    write $name [join [list $header {*}[lrange $rows 0 end-1] [shift_row [lindex $rows end] $seconds]] \n]\n
}

# Find the index of the first row at or after a time in us
proc row_at {rows time} {
    set index 0
    foreach row $rows {
        if {[lindex $row 0] * 1e6 >= $time - 1e-6} {return $index}
        incr index
    }
    error "no row at or after $time us"
}

# Repeated time stamps: a row written twice at frame 7's TF fall (1356 us),
# the last row written twice, and the 1 ns edges of that TF fall and of
# frame 9's TST fall (1875 us) turned into steps, two rows at one time each
set index [row_at $rows 1355.9995]
write repeated [join [list $header {*}[linsert $rows $index [lindex $rows $index]]] \n]\n
write repeated_end [join [list $header {*}$rows [lindex $rows end]] \n]\n
set stepped $rows
foreach event {1356.0 1875.0} {
    set index [row_at $stepped [expr {$event - 0.0005}]]
    foreach offset {0 1} {
        set row [lindex $stepped $index+$offset]
        lset stepped $index+$offset [shift_row $row [expr {$event * 1e-6}]]
    }
}
write steps [join [list $header {*}$stepped] \n]\n

# Time that decreases by 10 ps, the least step that the log's digits show
set index [row_at $rows 1355.9995]
set before [lindex [lindex $rows $index-1] 0]
write decreasing [join [list $header {*}[lreplace $rows $index $index \
    [shift_row [lindex $rows $index] [expr {$before - 1e-11}]]]] \n]\n

# Ideal sweep as an ngspice deck, so that a test reads ngspice's own wrdata
proc pwl {pulses vdd} {
    set list {}
    foreach {time level} [points $pulses [ps 1920.0]] {
        lappend list [format %.4fu [expr {$time * 1e-6}]] [expr {$level * $vdd}]
    }
    return "PWL([join $list { }])"
}
set pulses [absolute [sweep_frames]]
set deck [list \
    "* Ideal frame sweep as sources, written by frames_make.tcl" \
    "Vdd vdd 0 1.2" \
    "Vtf tf 0 [pwl [dict get $pulses tf] 1.2]" \
    "Vtst tst 0 [pwl [dict get $pulses tst] 1.2]" \
    "Rtst tst 0 1meg" \
    "Xdut tf dut" \
    ".subckt dut in" \
    "Vcmp cmp 0 [pwl [dict get $pulses cmp] 1.2]" \
    "Rcmp cmp in 1meg" \
    ".ends" \
    ".tran 100n 1920u 0 100n" \
    ".control" \
    "run" \
    "set numdgt = 12" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "wrdata frames.dat v(vdd) v(tf) v(tst) v(xdut.cmp)" \
    ".endc" \
    ".end"]
set handle [open [file join $folder frames_ngspice.sp] w]
puts $handle [join $deck \n]
close $handle
puts "wrote frames_ngspice.sp"

# Jitter: five frames at T_f = 8 us, T_st 133 us plus the given shifts
proc jitter_frames {shifts} {
    lmap shift $shifts {frame 8 [expr {133.0 + $shift}]}
}
write jitter_known [render [jitter_frames {1.0 0.0 1.6 -1.6 0.0}]]
write jitter_flat [render [jitter_frames {2.0 0.0 0.0 0.0 0.0}]]
write jitter_nopulse [render [patch [patch [jitter_frames {0.0 0.0 0.0 0.0 0.0}] 2 tst {}] 2 cmp {}]]
