# Helpers for generator cases run inside Magic

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases 0

# Load the shared helpers and the named generators
proc generators {args} {
    global root
    foreach file [list common {*}$args] {
        source [file join $root hausmag $file.tcl]
    }
}

proc report {name passed {detail ""}} {
    global cases
    incr cases
    if {$passed} {puts "PASS $name"} else {puts "FAIL $name: $detail"}
    flush stdout
}

# Expect an error whose text holds a phrase, and neither the cell nor a part
# of it (CELL_*) left behind
proc refused {name cell phrase body} {
    set failed [catch {uplevel 1 $body} message]
    set all [cellname list allcells]
    set left [expr {[lsearch -exact $all $cell] >= 0 || [lsearch -glob $all ${cell}_*] >= 0}]
    report $name [expr {$failed && [string match *$phrase* $message] && !$left}] \
        "failed=$failed left=$left message='$message'"
}

# Announce the count, so that the runner sees an early stop
proc finish {} {
    global cases
    puts "cases $cases"
    quit -noprompt
}
