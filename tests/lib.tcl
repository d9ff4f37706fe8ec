# Test helpers

namespace eval test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable failed 0
}

# Run every ngspice of the tests on one thread. ngspice starts two OpenMP
# threads unless its start-up file says otherwise, whatever OMP_NUM_THREADS
# says, and it reads that file from SPICE_USERINIT_DIR.
namespace eval test {
    variable spiceinit [file join $root build tests spiceinit]
    file mkdir $spiceinit
    set handle [open [file join $spiceinit .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    set ::env(SPICE_USERINIT_DIR) $spiceinit
}

# Report one case: body returns true for a pass
proc test::case {name body} {
    variable failed
    if {[catch {uplevel 1 $body} result]} {
        puts "FAIL $name: error: [lindex [split $result \n] 0]"
        incr failed
    } elseif {[string is true -strict $result]} {
        puts "PASS $name"
    } else {
        puts "FAIL $name: got $result"
        incr failed
    }
    flush stdout
}

# Run a command, return {exit-code output}
proc test::run {args} {
    set code 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            set code [lindex [dict get $options -errorcode] 2]
            regsub {\n?child process exited abnormally$} $output "" output
        } else {
            set code 127
        }
    }
    return [list $code $output]
}

# Pick the value printed as "name = number"
proc test::figure {text name} {
    if {[regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        return $value
    }
    return ""
}

# Run a bench deck on a netlist at tt, 1.2 V, as signoff would feed it, and
# return {exit-code output}; stand-ins without kit devices skip the models
proc test::bench {deck netlist {models 1} {ngspice ngspice}} {
    variable root
    set folder [file join $root build tests bench_[file rootname [file tail $deck]]_[file rootname [file tail $netlist]]]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $root $deck]]
    set body [lrange [split [read $handle] \n] 1 end]
    close $handle
    set text [list "* [file tail $deck] on [file tail $netlist]"]
    if {$models} {
        lappend text ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    }
    lappend text ".param vdd=1.2" ".include [file normalize [file join $root $netlist]]" {*}$body
    set handle [open $folder/deck.sp w]
    puts $handle [join $text \n]
    close $handle
    puts "running [file tail $deck] on [file tail $netlist]"
    flush stdout
    test::run $ngspice -b $folder/deck.sp
}

# Run a bench deck on a stand-in of tests/cases in a folder of its own, as
# signoff does, so that the logs it writes land there; return {exit-code output}
proc test::standin {deck standin folder} {
    variable root
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $root $deck]]
    set body [lrange [split [read $handle] \n] 1 end]
    close $handle
    set handle [open $folder/deck.sp w]
    puts $handle [join [list "* [file tail $deck] on $standin" ".param vdd=1.2" \
        ".include [file join $root tests cases stretcher_$standin.spice]" {*}$body] \n]
    close $handle
    puts "running [file tail $deck] on stretcher_$standin"
    flush stdout
    set here [pwd]
    cd $folder
    set result [test::run ngspice -b deck.sp]
    cd $here
    return $result
}

# Run a bench deck that must not fail, and return its output
proc test::simulate {deck netlist {simulator ngspice}} {
    lassign [test::bench $deck $netlist 1 $simulator] code output
    if {$code} {error "ngspice exited with $code"}
    return $output
}

# Every value printed under a name
proc test::values {text name} {
    set found {}
    foreach {- value} [regexp -all -inline -line "^$name = (\\S+)" $text] {
        lappend found $value
    }
    return $found
}

proc test::near {a b tol} {
    expr {[string is double -strict $a] && abs($a - $b) <= $tol}
}

proc test::done {} {
    variable failed
    exit [expr {$failed > 0}]
}

# Run a case generator into a fresh folder and compare what it writes with
# the committed files of the same names; return {code names committed
# stale}, where stale lists the written files that differ or are missing
proc test::generated {generator folder patterns} {
    variable root
    set folder [file join $root build tests $folder]
    file delete -force $folder
    file mkdir $folder
    lassign [test::run tclsh $generator $folder] code output
    set names [lsort [lmap path [glob -nocomplain -directory $folder {*}$patterns] {file tail $path}]]
    set committed [lsort [lmap pattern $patterns {
        lmap path [glob -nocomplain [file join $root tests cases $pattern]] {file tail $path}
    }]]
    set committed [lsort [concat {*}$committed]]
    set stale {}
    foreach name $names {
        set handle [open [file join $folder $name] rb]
        set fresh [read $handle]
        close $handle
        if {[catch {open [file join $root tests cases $name] rb} handle]} {
            lappend stale $name
            continue
        }
        if {[read $handle] ne $fresh} {lappend stale $name}
        close $handle
    }
    list $code $names $committed $stale
}

# Compare a run's figures with hand values, given as name value tolerance;
# return the ones that differ, or the exit code and output of a failed run
proc test::misfits {result checks} {
    lassign $result code output
    if {$code != 0} {
        return [list "exit $code: $output"]
    }
    set wrong {}
    foreach {name value tolerance} $checks {
        set got [test::figure $output $name]
        if {![test::near $got $value $tolerance]} {
            lappend wrong "$name $got against $value"
        }
    }
    return $wrong
}
