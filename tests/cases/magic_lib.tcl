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

# Make an empty folder under build/tests for a case file's extracted cells
proc scratch_folder {name} {
    global root
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Count Magic's full-rule DRC errors in a drawn cell
proc drc_errors {cell} {
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    load scratch -silent
    return $errors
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

# Expect a generator to refuse each set of options with its phrase, drawing
# the cell PREFIX_NAME for the case NAME
proc refusals {prefix generator cases} {
    foreach {name phrase options} $cases {
        refused ${prefix}_$name ${prefix}_$name $phrase [list $generator -cell ${prefix}_$name {*}$options]
    }
}

# Extract a drawn cell flat and count its devices by terminals, gate net and size
proc devices {cell scratch} {
    set here [pwd]
    cd $scratch
    load $cell
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice -o $cell.spice
    load scratch -silent
    cd $here
    set handle [open [file join $scratch $cell.spice]]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__[np]fet_01v8(?:_lvt)? .* w=(\S+) l=(\S+)} \
                $line -> drain gate source body w l]} continue
        set ends [lsort [list $drain $source]]
        dict incr found [list $gate {*}$ends $w $l]
    }
    return $found
}

# Count the extracted devices of one model whose gate is on a net
proc model_count {cell scratch model gate} {
    set handle [open [file join $scratch $cell.spice]]
    set text [read $handle]
    close $handle
    regexp -all -line "^X\\S+ \\S+ $gate \\S+ \\S+ sky130_fd_pr__$model " $text
}

proc count {found key} {
    expr {[dict exists $found $key] ? [dict get $found $key] : 0}
}

# Announce the count, so that the runner sees an early stop
proc finish {} {
    global cases
    puts "cases $cases"
    quit -noprompt
}
