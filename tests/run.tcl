#!/usr/bin/env tclsh
# Project test runner

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# Read the listed misses: a case named there may fail without failing the run
set misses {}
if {[file exists tests/misses]} {
    set handle [open tests/misses]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $handle
}

# Pick the test files, or those named on the command line
set files [lsort [glob -nocomplain tests/test_*.tcl]]
if {$argc > 0} {set files $argv}
if {[llength $files] == 0} {
    puts "no test files found"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
set missed {}
foreach file $files {
    puts "== $file"
    flush stdout
    set seen 0
    set fileFails 0

    # Read the file's report line by line, so progress shows as it runs
    set pipe [open |[list tclsh $file 2>@1]]
    while {[gets $pipe line] >= 0} {
        if {[regexp {^(PASS|FAIL) (\S+?):?(\s|$)} $line -> verdict name]} {
            incr seen
            if {$verdict eq "PASS"} {
                incr passed
                puts $line
            } elseif {[lsearch -exact $misses $name] >= 0} {
                incr fileFails
                lappend missed $name
                puts "MISS [string range $line 5 end]"
            } else {
                incr fileFails
                incr failed
                puts $line
            }
        } elseif {[string trim $line] ne ""} {
            puts "   $line"
        }
        flush stdout
    }
    set code [catch {close $pipe}]

    # A file that stops without reporting a case counts as a failure
    if {$seen == 0} {
        puts "FAIL $file: reported no case"
        incr failed
    } elseif {$code && $fileFails == 0} {
        puts "FAIL $file: exited with an error"
        incr failed
    }
    flush stdout
}

# Report listed misses that now pass, so the list can shrink
foreach name $misses {
    if {[lsearch -exact $missed $name] < 0} {
        puts "note: listed miss $name did not fail in this run"
    }
}
if {[llength $missed]} {
    puts "listed misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
