# Test runner cases

source [file join [file dirname [info script]] lib.tcl]
cd $test::root

# Run the runner on one case file and return {exit-code last-line}
proc runner {file} {
    lassign [test::run tclsh tests/run.tcl tests/cases/$file] code output
    list $code [lindex [split [string trim $output] \n] end]
}

test::case runner_silent_file_fails {
    expr {[runner runner_silent.tcl] eq {1 {0 passed, 1 failed}}}
}
test::case runner_crash_after_pass_fails {
    expr {[runner runner_crash.tcl] eq {1 {1 passed, 1 failed}}}
}
test::case runner_failure_counts {
    expr {[runner runner_miss.tcl] eq {1 {1 passed, 1 failed}}}
}
test::case runner_missing_file_fails {
    lassign [runner nokit_missing.tcl] code last
    expr {$code == 1}
}

test::done
