# Supply ripple post-processing on known logs

source [file join [file dirname [info script]] lib.tcl]
source [file join $test::root tests cases ripple_logs.tcl]
cd $test::root

set schedule {8 2 2 8 8}
set phases {13 70}
set folder [file join $test::root build tests ripple]
file delete -force $folder

# Write a case's logs: one per phase from its options, and the flat one
proc logs {name args} {
    set case [file join $::folder $name]
    file mkdir $case
    foreach phase $::phases {
        set options [dict create phase $phase]
        if {[dict exists $args $phase]} {
            set options [dict merge $options [dict get $args $phase]]
        }
        ripple_logs::write [file join $case ripple_${phase}us.dat] {*}$options
    }
    set options {}
    if {[dict exists $args flat]} {
        set options [dict get $args flat]
    }
    ripple_logs::write [file join $case ripple_flat.dat] {*}$options
    return $case
}

# Run ripple.tcl on a case folder
proc ripple {case args} {
    if {![llength $args]} {
        set args [list [join $::phases ,] {*}$::schedule]
    }
    puts "reading [file tail $case] ($args)"
    flush stdout
    test::run tclsh benches/ripple.tcl $case {*}$args
}

# Compare figures with hand values, given as name value tolerance
proc agree {result checks} {
    set wrong [test::misfits $result $checks]
    expr {[llength $wrong] ? $wrong : 1}
}

# A refused run: non-zero exit, a message, and no figure or frame line
proc refused {result {pattern ""}} {
    lassign $result code output
    expr {$code != 0 && [string match *ripple.tcl:* $output]
        && ![regexp -line {^\s*\w+\s*=} $output] && ![regexp -line {^phase } $output]
        && [regexp -- $pattern $output] ? 1 : "exit $code: $output"}
}

# Without shifts every figure is zero, though the supply steps at 70 us
# while TST is high in the 8 us frames
set result [ripple [logs clean]]
test::case clean {
    agree $result {factor_shift_pct 0 1e-9 tst_shift_ns 0 1e-9 missing_pulses 0 0
        shift_13us_rising_pct 0 1e-9 shift_13us_falling_pct 0 1e-9
        shift_70us_rising_pct 0 1e-9 shift_70us_falling_pct 0 1e-9}
}

# Finding 9's phase is named, and only that one
test::case finding9_note {
    set notes [regexp -all -inline -line {^note: .*$} [lindex $result 1]]
    expr {[llength $notes] == 1 && [string match "note: phase 13 us *shift_13us_falling_pct" \
        [lindex $notes 0]] ? 1 : $notes}
}

# Hand check. Without ripple T_st is 37 us at T_f = 2 us and 133 us at
# 8 us, a slope of 96 / 6 = 16. Adding 0.96 us to the rising-edge 8 us frame
# (frame 3) gives 96.96 / 6 = 16.16, +1%, and 0.96 / 16 = 60 ns at the
# input; adding it to the rising-edge 2 us frame (frame 1) gives
# 95.04 / 6 = 15.84, -1%. A factor of 2 in the slope would read 0.5% or
# 2%, and a swapped edge sense would move the falling-edge figure.
test::case hand_late_frame {
    agree [ripple [logs hand_late 13 {shifts {3 0.96}}]] {
        shift_13us_rising_pct 1 1e-9 shift_13us_falling_pct 0 1e-9
        shift_70us_rising_pct 0 1e-9 factor_shift_pct 1 1e-9 tst_shift_ns 60 1e-9}
}
test::case hand_early_frame {
    agree [ripple [logs hand_early 70 {shifts {1 0.96}}]] {
        shift_70us_rising_pct -1 1e-9 shift_70us_falling_pct 0 1e-9
        factor_shift_pct 1 1e-9 tst_shift_ns 60 1e-9}
}

# Just past and just inside the 1% limit: 0.961 and 0.959 us on frame 4
# give -1.001042% and -0.998958%, printed as magnitudes
test::case limit_past {
    agree [ripple [logs past 70 {shifts {4 -0.961}}]] {
        factor_shift_pct 1.0010 1e-9 shift_70us_falling_pct -1.0010 1e-9}
}
test::case limit_inside {
    agree [ripple [logs inside 70 {shifts {4 -0.959}}]] {
        factor_shift_pct 0.9990 1e-9 shift_70us_falling_pct -0.9990 1e-9}
}
test::case limit_sides {
    set past [test::figure [lindex [ripple [file join $folder past]] 1] factor_shift_pct]
    set inside [test::figure [lindex [ripple [file join $folder inside]] 1] factor_shift_pct]
    expr {$past > 1 && $inside < 1}
}

# The worst of unequal shifts in either edge sense: 1.2 us on one 8 us
# frame is 1.25%, 0.6 us on the other 0.625%
test::case worst_rising {
    agree [ripple [logs rising 13 {shifts {3 1.2 4 -0.6}}]] {
        factor_shift_pct 1.25 1e-9 shift_13us_rising_pct 1.25 1e-9
        shift_13us_falling_pct -0.625 1e-9 tst_shift_ns 75 1e-9}
}
test::case worst_falling {
    agree [ripple [logs falling 13 {shifts {3 0.6 4 -1.2}}]] {
        factor_shift_pct 1.25 1e-9 shift_13us_rising_pct 0.625 1e-9
        shift_13us_falling_pct -1.25 1e-9 tst_shift_ns 75 1e-9}
}

# The worst in either phase
test::case worst_first_phase {
    agree [ripple [logs first 13 {shifts {4 -1.2}} 70 {shifts {4 0.6}}]] {
        factor_shift_pct 1.25 1e-9 shift_13us_falling_pct -1.25 1e-9
        shift_70us_falling_pct 0.625 1e-9}
}
test::case worst_last_phase {
    agree [ripple [logs last 13 {shifts {4 0.6}} 70 {shifts {4 -1.2}}]] {
        factor_shift_pct 1.25 1e-9 shift_13us_falling_pct 0.625 1e-9
        shift_70us_falling_pct -1.25 1e-9}
}

# Single frames: 0.8 us on both falling-edge frames leaves that slope alone
# and reads 50 ns; -0.48 us on frame 1 reads 30 ns and tilts the rising
# slope to 96.48 / 6, +0.5%. The larger shift wins in either phase.
test::case single_frame_first {
    agree [ripple [logs single_first 13 {shifts {2 0.8 4 0.8}} 70 {shifts {1 -0.48}}]] {
        tst_shift_ns 50 1e-9 shift_13us_falling_pct 0 1e-9 shift_70us_rising_pct 0.5 1e-9
        factor_shift_pct 0.5 1e-9}
}
test::case single_frame_last {
    agree [ripple [logs single_last 13 {shifts {1 -0.48}} 70 {shifts {2 -0.8 4 -0.8}}]] {
        tst_shift_ns 50 1e-9 shift_70us_falling_pct 0 1e-9 shift_13us_rising_pct 0.5 1e-9}
}

# Frame 0 only prepares: a shift there changes nothing
test::case frame0_ignored {
    agree [ripple [logs frame0 13 {shifts {0 5}}]] {factor_shift_pct 0 1e-9 tst_shift_ns 0 1e-9}
}

# A frame without a pulse is a valid zero: frame 3 reads T_st = 0, so the
# rising slope is -37 / 6 and its shift -138.541667%
test::case nopulse {
    agree [ripple [logs nopulse 70 {shifts {3 -133}}]] {
        missing_pulses 1 0 factor_shift_pct 138.5417 1e-9 tst_shift_ns 8312.5 1e-9}
}

# Without a pulse in the reference's fitted frames its slopes are 0, so
# every shift reads 1e6 with a note, and the four frames count as missing
set result [ripple [logs flat_nopulse flat {shifts {1 -37 2 -37 3 -133 4 -133}}]]
test::case flat_nopulse {
    agree $result {factor_shift_pct 1e6 0 shift_13us_rising_pct 1e6 0
        shift_70us_falling_pct 1e6 0 missing_pulses 4 0 tst_shift_ns 8312.5 1e-9}
}
test::case flat_nopulse_says_why {
    regexp -line {^note: the rising-edge frames .* not positive} [lindex $result 1]
}

# ngspice can write a supply edge as two rows at one time: the edges of
# the 13 us log turned into steps read as the clean case
set case [logs steps]
set path [file join $case ripple_13us.dat]
set handle [open $path]
set lines [split [string trimright [read $handle] \n] \n]
close $handle
set stepped [list [lindex $lines 0]]
foreach line [lrange $lines 1 end] {
    set fields [regexp -all -inline {\S+} $line]
    set time [expr {[lindex $fields 0] * 1e6}]
    set edge [expr {round(($time - 13.0) / 200.0) * 200.0 + 13.0}]
    if {abs($time - $edge) < 0.001} {
        lset fields 0 [format %.12e [expr {$edge * 1e-6}]]
    }
    lappend stepped [join $fields "  "]
}
set handle [open $path w]
puts $handle [join $stepped \n]
close $handle
test::case supply_steps {
    agree [ripple $case] {factor_shift_pct 0 1e-9 tst_shift_ns 0 1e-9 missing_pulses 0 0}
}

# Missing and garbled input
set case [logs missing]
file delete [file join $case ripple_70us.dat]
test::case missing_phase {refused [ripple $case] {cannot read}}
set case [logs missing_flat]
file delete [file join $case ripple_flat.dat]
test::case missing_flat {refused [ripple $case] {cannot read}}

set case [logs garbled]
set path [file join $case ripple_13us.dat]
set handle [open $path]
set lines [split [read $handle] \n]
close $handle
set row [regexp -all -inline {\S+} [lindex $lines 20]]
lset lines 20 [join [lreplace $row 3 3 high] "  "]
set handle [open $path w]
puts -nonewline $handle [join $lines \n]
close $handle
test::case garbled_line {refused [ripple $case] {'high' is not a number}}

set case [logs header]
ripple_logs::write [file join $case ripple_flat.dat] \
    header {time v(vdd) v(tf) v(tst) v(xdut.vst)}
test::case wrong_header {refused [ripple $case] {the header reads}}

# Logs that do not match the schedule
test::case tf_mismatch {
    refused [ripple [logs tf 70 {schedule {8 2 3 8 8}}]] {T_f reads}
}
test::case phase_mismatch {
    refused [ripple [logs phase 13 {phase 14}]] {not a rising one at 13 us|not a falling one at 13 us}
}
test::case sense_swapped {
    refused [ripple [logs sense 70 {first rising}]] {not a falling one}
}
test::case edge_missing {
    refused [ripple [logs skip 70 {skip 3}]] {frame 3: the supply has 0 edges}
}
test::case short_log {
    refused [ripple [logs short 70 {schedule {8 2 2 8}}]] {ends at}
}
test::case flat_rippled {
    refused [ripple [logs flat_rippled flat {phase 13}]] {not the flat reference}
}
test::case phase_flat {
    refused [ripple [logs phase_flat 13 {phase ""}]] {swings 0.0000 V}
}
test::case swing_half {
    refused [ripple [logs swing 70 {swing 0.05}]] {swings 0.0500 V}
}
test::case level_moved {
    refused [ripple [logs level flat {vdd 1.21}]] {mid level}
}

# Arguments refused before a log is read
set case [file join $folder clean]
foreach {name arguments pattern} {
    no_schedule {13,70} usage
    phase_word {13,abc 8 2 2 8 8} {phase 'abc'}
    phase_outside {13,200 8 2 2 8 8} {phase '200'}
    phase_repeated {13,13.0 8 2 2 8 8} repeat
    one_tf_rising {13,70 8 2 3 2 8} {rising-edge frames need two}
    tf_negative {13,70 8 2 -2 8 8} {not a positive}
} {
    test::case args_$name {refused [ripple $case {*}$arguments] $pattern}
}

# Run the bench deck on a stand-in, then ripple.tcl on the logs it wrote;
# return {code output}
proc deck_run {standin} {
    set case [file join $::folder deck_$standin]
    lassign [test::standin benches/ripple.sp $standin $case] code output
    if {$code} {return [list $code $output]}
    ripple $case 6,13,70,185 8 2 2 8 8
}

# The deck on ideal parts: the supply moves neither node while it is held.
# The stand-in's comparator trips on the time points, so a shift of up to
# one 250 ns step at the output (16 ns at the input, 0.26% of a 96 us
# difference) stays.
set result [deck_run ripple]
test::case deck_ideal {
    lassign $result code output
    expr {$code == 0 && [test::figure $output factor_shift_pct] < 0.26
        && [test::figure $output tst_shift_ns] < 16 && [test::figure $output missing_pulses] == 0
        ? 1 : "$code $output"}
}

# The deck with I_st following VDD. In the 185 us runs every conversion
# sits at one level: the rising-edge frames at 1.15 V, where I_st is
# 1.15 / 1.2 of its value and the factor 1.2 / 1.15 of its own (+4.3478%),
# and the falling-edge frames at 1.25 V (-4%). A swapped edge sense would
# swap the two.
set result [deck_run ripple_ist]
test::case deck_ist_by_hand {
    agree $result {shift_185us_rising_pct 4.3478 0.26 shift_185us_falling_pct -4 0.26
        missing_pulses 0 0}
}

test::done
