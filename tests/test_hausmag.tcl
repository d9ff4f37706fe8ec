# hausmag generator tests

source [file join [file dirname [info script]] lib.tcl]
cd $test::root

# Run the cases inside Magic and pass on what they report
set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
lassign [test::run magic -dnull -noconsole -rcfile $rc tests/cases/hausmag_generators.tcl < /dev/null] code output
set seen 0
foreach line [split $output \n] {
    if {[regexp {^(PASS|FAIL) } $line]} {
        puts $line
        incr seen
        if {[string match FAIL* $line]} {set test::failed 1}
    }
}
test::case hausmag_cases_ran {expr {$seen >= 20}}
test::done
