# Run logs for test_noise_report.tcl

# Run as tclsh tests/cases/noise_report_make.tcl [FOLDER]; it writes the
# command and post logs of the jitter and ripple runs that the report reads,
# one tree a case, under FOLDER (tests/cases/noise_report by default).

set here [file dirname [info script]]
set folder [expr {$argc ? [lindex $argv 0] : [file join $here noise_report]}]

# Write one log of figures, given as name value
proc log {case runs bench corner name figures} {
    global folder
    set path [file join $folder $case $runs $bench $corner]
    file mkdir $path
    set handle [open [file join $path $name] w]
    puts $handle "running ngspice -b jitter.sp"
    foreach {figure value} $figures {
        puts $handle "$figure = $value"
    }
    close $handle
}

# Checks: the tt and ff_1v26_85c runs, with the floor and the bench's
# reading changed by case
proc checks {case floor jitter {skip {}}} {
    set hand {hand_ns 5.0 hand_white_ns 4.9 hand_comparator_ns 1.5}
    log $case tt jitter tt command.log [list {*}$hand jitter_ns $jitter]
    foreach {bench value} [list jitter_floor $floor jitter_comparator 1.6 jitter_white 5.1 jitter_flicker 0.9 jitter_nosinks 2.0 jitter_seed 4.8] {
        if {$bench ne $skip} {
            log $case tt $bench tt command.log [list {*}$hand jitter_ns $value]
        }
    }
    log $case hot jitter ff_1v26_85c command.log [list {*}$hand jitter_ns 6.0]
    log $case hot jitter_nosinks ff_1v26_85c command.log [list {*}$hand jitter_ns 2.5]
}
checks good 0.0006 5.3
checks floor_past 1.01 5.3
checks floor_inside 0.99 5.3
checks hand_high_past 0.0006 6.55
checks hand_high_inside 0.0006 6.45
checks hand_low_past 0.0006 3.45
checks hand_low_inside 0.0006 3.55
checks no_white 0.0006 5.3 jitter_white
checks garbled 0.0006 5.3x

# Corners: tt runs its jitter in CI; ss_1v14_m40c and ff_1v14_m40c in make
# corners. Each case gives the jitter and the ripple shift of the latter two.
proc corners {case jitter_ss jitter_ff shift_ss shift_ff} {
    log $case ripple ripple tt post.log {factor_shift_pct 0.2 tst_shift_ns 3.0}
    log $case jitter jitter ss_1v14_m40c command.log [list jitter_ns $jitter_ss hand_ns 4.0]
    log $case jitter jitter ff_1v14_m40c command.log [list jitter_ns $jitter_ff hand_ns 4.0]
    log $case ripple ripple ss_1v14_m40c post.log [list factor_shift_pct $shift_ss tst_shift_ns 4.0]
    log $case ripple ripple ff_1v14_m40c post.log [list factor_shift_pct $shift_ff tst_shift_ns 5.0]
}
corners worst_first 6.0 5.0 0.6 0.5
corners worst_last 5.0 6.0 0.5 0.6
corners jitter_past 20.01 5.0 0.5 0.6
corners jitter_inside 19.99 5.0 0.5 0.6
corners shift_past 5.0 6.0 0.5 1.001
corners shift_inside 5.0 6.0 0.5 0.999
corners garbled 5.0 6.0 nan 0.6
puts "wrote the cases under $folder"
