# Jitter checks and corner reports

source [file join [file dirname [file normalize [info script]]] noise_sources.tcl]

namespace eval report {
    # The jitter bench with every source at zero reads below this, in ns
    variable floor_limit 1.0
    # The bench and the hand calculation agree within this share
    variable hand_limit 0.30
    # Rows of the specification that the corner report prints
    variable jitter_limit 20.0
    variable ripple_limit 1.0
    variable ci_jitter_corners {tt tt_1v14_85c ss_1v14_85c ff_1v26_85c sf_1v14_85c fs_1v26_85c}
}

proc report::usage {} {
    error "usage: tclsh benches/noise_report.tcl checks TT_RUNS HOT_RUNS OUTPUT | corners JITTER_RUNS RIPPLE_RUNS OUTPUT COMMAND CORNER ..."
}

# Read figures that a run printed once, from its command or post log
proc report::figures {runs bench corner log names} {
    noise::figures [file join $runs $bench $corner $log] $names
}

# Write a file
proc report::write {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    puts "wrote $path"
}

# Give the part of a that b leaves, in quadrature, or 0
proc report::share {a b} {
    expr {sqrt(max(0.0, $a * $a - $b * $b))}
}

# Judge the bench at tt and ff_1v26_85c, and return {lines failures}
proc report::checks {tt_runs hot_runs} {
    variable floor_limit
    variable hand_limit
    set names {jitter_ns hand_ns hand_white_ns hand_comparator_ns}
    set all [figures $tt_runs jitter tt command.log $names]
    set floor [dict get [figures $tt_runs jitter_floor tt command.log jitter_ns] jitter_ns]
    set comparator [dict get [figures $tt_runs jitter_comparator tt command.log jitter_ns] jitter_ns]
    set white [dict get [figures $tt_runs jitter_white tt command.log jitter_ns] jitter_ns]
    set flicker [dict get [figures $tt_runs jitter_flicker tt command.log jitter_ns] jitter_ns]
    set nosinks [dict get [figures $tt_runs jitter_nosinks tt command.log jitter_ns] jitter_ns]
    set seed [dict get [figures $tt_runs jitter_seed tt command.log jitter_ns] jitter_ns]
    set hot [dict get [figures $hot_runs jitter ff_1v26_85c command.log jitter_ns] jitter_ns]
    set hot_nosinks [dict get [figures $hot_runs jitter_nosinks ff_1v26_85c command.log jitter_ns] jitter_ns]
    dict with all {}
    if {$hand_ns <= 0.0} {
        error "the hand calculation reads $hand_ns ns, not a positive figure"
    }

    set failures {}
    set floor_met [expr {$floor < $floor_limit}]
    if {!$floor_met} {
        lappend failures "the floor reads $floor ns, not below $floor_limit ns"
    }
    set ratio [expr {$jitter_ns / $hand_ns}]
    set hand_met [expr {abs($ratio - 1.0) <= $hand_limit}]
    if {!$hand_met} {
        lappend failures "the bench reads [format %.3f $ratio] times the hand calculation, beyond [expr {round(100 * $hand_limit)}]%"
    }
    set verdict {{0 "not met"} {1 met}}
    set lines [list \
        "| Run at tt | Jitter (ns) | Against | Verdict |" \
        "|---|---|---|---|" \
        [format "| every source | %.3f | hand calculation %.3f ns, ratio %.3f | %s |" $jitter_ns $hand_ns $ratio \
            [expr {$hand_met ? "within 30%" : "beyond 30%"}]] \
        [format "| no source (floor) | %.4f | below %.1f ns | %s |" $floor $floor_limit [expr {$floor_met ? "met" : "not met"}]] \
        [format "| comparator alone | %.3f | hand calculation %.3f ns | printed |" $comparator $hand_comparator_ns] \
        [format "| no flicker | %.3f | flicker share %.3f ns, hand %.3f ns | printed |" $white [share $jitter_ns $white] \
            [share $hand_ns $hand_white_ns]] \
        [format "| flicker alone | %.3f | hand calculation %.3f ns | printed |" $flicker [share $hand_ns $hand_white_ns]] \
        [format "| no sink or diode | %.3f | sinks' share %.3f ns | printed |" $nosinks [share $jitter_ns $nosinks]] \
        [format "| every source, seed 2027 | %.3f | seed 1 %.3f ns | printed |" $seed $jitter_ns] \
        "" \
        "| Run at ff_1v26_85c | Jitter (ns) | Sinks' share (ns) |" \
        "|---|---|---|" \
        [format "| every source | %.3f | |" $hot] \
        [format "| no sink or diode | %.3f | %.3f |" $hot_nosinks [share $hot $hot_nosinks]]]
    list $lines $failures
}

# Find the worst of name over the corners that have it, as {value corner}
proc report::worst {values} {
    set found {}
    dict for {corner value} $values {
        if {$found eq "" || $value > [lindex $found 0]} {
            set found [list $value $corner]
        }
    }
    return $found
}

# One line per corner: the jitter where make corners ran it, the ripple
# everywhere; return {lines failures}
proc report::corners {jitter_runs ripple_runs corners} {
    variable jitter_limit
    variable ripple_limit
    variable ci_jitter_corners
    set lines [list \
        "| Corner | Jitter (ns) | Hand (ns) | Factor shift (%) | Worst T_st shift (ns) |" \
        "|---|---|---|---|---|"]
    set jitters {}
    set shifts {}
    foreach corner $corners {
        if {$corner in $ci_jitter_corners} {
            set jitter "in CI"
            set hand ""
        } else {
            set read [figures $jitter_runs jitter $corner command.log {jitter_ns hand_ns}]
            dict set jitters $corner [dict get $read jitter_ns]
            set jitter [format %.3f [dict get $read jitter_ns]]
            set hand [format %.3f [dict get $read hand_ns]]
        }
        set read [figures $ripple_runs ripple $corner post.log {factor_shift_pct tst_shift_ns}]
        dict set shifts $corner [dict get $read factor_shift_pct]
        lappend lines [format "| %s | %s | %s | %.4f | %.2f |" $corner $jitter $hand \
            [dict get $read factor_shift_pct] [dict get $read tst_shift_ns]]
    }
    if {![dict size $shifts]} {
        error "no corner given"
    }

    # The worst of each against the specification's limit
    lappend lines ""
    set failures {}
    # The ripple bench's factor_shift_pct is the slope between its 2 us and
    # 8 us frames, so the sentence names that slope and not the row's factor
    # over 0.5 to 8 us.
    foreach {values limit text words unit} [list \
        $jitters $jitter_limit "The worst jitter of these corners is %.3f ns at %s, %s (at most %g ns)." \
        {met "not met"} ns \
        $shifts $ripple_limit "The worst shift under ripple of the slope between the 2 us and 8 us frames, at the bench's four phases, is %.4f%% at %s, %s %g%% (a stretch row). Over the specified T_f range of 0.5 to 8 us the factor shifts further." \
        {inside past} %] {
        if {![dict size $values]} continue
        lassign [worst $values] value corner
        set met [expr {$value <= $limit}]
        lappend lines [format $text $value $corner [lindex $words [expr {!$met}]] $limit]
        if {!$met} {
            lappend failures "$value $unit at $corner"
        }
    }
    list $lines $failures
}

proc report::main {argv} {
    set argv [lassign $argv mode]
    switch -- $mode {
        checks {
            if {[llength $argv] != 3} usage
            lassign $argv tt_runs hot_runs output
            lassign [checks $tt_runs $hot_runs] lines failures
            set lines [list \
                "This report was generated by \`make jitter-checks\` with benches/noise_report.tcl from the runs of" \
                "\`signoff sim signoff/stretcher.toml jitter jitter_floor jitter_comparator jitter_white jitter_flicker jitter_nosinks jitter_seed --corner tt\`" \
                "and \`signoff sim signoff/stretcher.toml jitter jitter_nosinks --corner ff_1v26_85c\`." \
                "" "# Jitter bench checks" "" {*}$lines]
        }
        corners {
            if {[llength $argv] < 5} usage
            set argv [lassign $argv jitter_runs ripple_runs output command]
            lassign [corners $jitter_runs $ripple_runs $argv] lines failures
            set lines [list \
                "This report was generated by \`make corners\` with benches/noise_report.tcl from the runs of" \
                "" "    $command" "" "# Jitter and supply ripple at every corner" "" {*}$lines]
        }
        default usage
    }
    write $output $lines
    foreach failure $failures {
        puts "not met: $failure"
    }
    if {[llength $failures]} {
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {report::main $argv} message]} {
        puts stderr "noise_report.tcl: $message"
        exit 1
    }
}
