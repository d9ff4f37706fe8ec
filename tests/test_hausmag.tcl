# hausmag generator tests

source [file join [file dirname [info script]] lib.tcl]
cd $test::root

# Run each generator's cases inside Magic and pass on what they report
set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set files [lsort [glob -nocomplain tests/cases/hausmag_*.tcl]]
test::case hausmag_case_files_found {expr {[llength $files] > 0}}
foreach file $files {
    set name [file rootname [file tail $file]]
    puts "running $name in Magic"
    flush stdout
    lassign [test::run magic -dnull -noconsole -rcfile $rc $file < /dev/null] code output
    set seen 0
    foreach line [split $output \n] {
        if {[regexp {^(PASS|FAIL) } $line]} {
            puts $line
            flush stdout
            incr seen
            if {[string match FAIL* $line]} {set test::failed 1}
        }
    }

    # A case file ends with a line "cases N"; fewer reports mean Magic stopped early
    set expected [regexp -inline -line {^cases (\d+)$} $output]
    test::case ${name}_complete {
        if {[llength $expected] == 2 && $seen == [lindex $expected 1]} {list 1} \
            else {list "$seen reported, '[lindex $expected 1]' announced"}
    }
}
test::done
