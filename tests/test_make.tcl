# Default make goal on a clean copy

source [file join [file dirname [info script]] lib.tcl]
cd $test::root

# Copy the tracked files into a folder of their own, without build/
proc clean_copy {name} {
    set folder [file join $test::root build tests make_$name]
    file delete -force $folder
    file mkdir $folder
    lassign [test::run git -C $test::root ls-files] code files
    if {$code || $files eq ""} {
        error "git ls-files gave no files (exit $code)"
    }
    foreach path [split $files \n] {
        file mkdir [file join $folder [file dirname $path]]
        file copy [file join $test::root $path] [file join $folder $path]
    }
    return $folder
}

# Read the cells that the configuration signs off
proc signed_cells {} {
    set handle [open signoff/stretcher.toml]
    set text [read $handle]
    close $handle
    set cells {}
    foreach {- name} [regexp -all -inline -line {^\[\[cell\]\]\nname = "(\S+)"} $text] {
        lappend cells $name
    }
    if {![llength $cells]} {error "signoff/stretcher.toml names no cell"}
    return $cells
}

# List what plain make would leave out in a folder: a layout or netlist of a
# signed-off cell, the sizing script or the nominal run
proc left_out {folder} {
    puts "running make -n in [file tail $folder]"
    flush stdout
    lassign [test::run make -n -C $folder] code plan
    if {$code} {
        error "make -n exited with $code: [lindex [split $plan \n] end]"
    }
    set wanted {}
    foreach cell [signed_cells] {
        lappend wanted "layout/$cell.tcl" "bash xschem/netlist.sh $cell build/xschem"
    }
    lappend wanted "tclsh sizing/stretcher.tcl" \
        "signoff sim signoff/stretcher.toml tf_sweep overrange supply --corner tt --samples 0"
    set missing {}
    foreach line $wanted {
        if {[string first $line $plan] < 0} {lappend missing $line}
    }
    return $missing
}

# Plain make builds every layout and netlist and prints the nominal figures
test::case make_default_plan {
    set missing [left_out [clean_copy default]]
    expr {[llength $missing] ? $missing : 1}
}

# The same check finds the netlists missing when the stretcher's dependency
# line is the first rule and no default goal is set, as before
test::case make_first_rule_found {
    set folder [clean_copy first_rule]
    set handle [open $folder/Makefile]
    set text [read $handle]
    close $handle
    regsub -line {^\.DEFAULT_GOAL.*$} $text "" text
    set handle [open $folder/Makefile w]
    puts $handle "build/gds/stretcher.gds: build/gds/hm_cap_array.gds\n$text"
    close $handle
    set missing [left_out $folder]
    expr {[lsearch -glob $missing "bash xschem/netlist.sh *"] >= 0
        && [lsearch -glob $missing "signoff sim *"] >= 0 ? 1 : $missing}
}

# A copy without a Makefile fails the check
test::case make_no_makefile {
    set folder [clean_copy no_makefile]
    file delete $folder/Makefile
    expr {[catch {left_out $folder}] ? 1 : "make -n passed without a Makefile"}
}

test::done
