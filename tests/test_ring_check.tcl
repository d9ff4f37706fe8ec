# Guard ring check tests

source [file join [file dirname [info script]] lib.tcl]
cd $test::root
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set folder build/tests/ring
file delete -force $folder
file mkdir $folder

# Draw the test layouts
puts "drawing the test layouts into $folder"
flush stdout
lassign [test::run $python tests/cases/ring_layouts.py $folder] code output
test::case ring_layouts_drawn {
    expr {$code == 0 ? 1 : [string map {\n { | }} $output]}
}

# Run the check and expect its exit code and a line matching each pattern
proc expect {name code arguments patterns} {
    global python
    puts "running ring_check.py [join $arguments]"
    flush stdout
    lassign [test::run $python checks/ring_check.py {*}$arguments] got output
    set lines [split $output \n]
    test::case $name {
        set missing {}
        foreach pattern $patterns {
            if {[lsearch -glob $lines $pattern] < 0} {lappend missing $pattern}
        }
        if {$got == $code && [llength $missing] == 0} {
            list 1
        } else {
            list "exit $got, expected $code; missing '[join $missing {', '}]'; output: [join $lines { | }]"
        }
    }
}

# Line of a passing placement
proc ok {cell x y clearance} {
    return "PASS $cell #* at ($x, $y): closed tap, li1 and met1 ring, clearance $clearance um"
}

# Rings that pass
foreach {name cell lines} [list \
    closed unit [list [ok unit 0.000 0.000 0.300]] \
    clearance_0p27 unit [list [ok unit 0.000 0.000 0.270]] \
    left_0p27 unit [list [ok unit 0.000 0.000 0.270]] \
    right_0p27 unit [list [ok unit 0.000 0.000 0.270]] \
    corner_0p283 unit [list [ok unit 0.000 0.000 0.283]] \
    ring_in_cell ringed_unit [list [ok ringed_unit 5.000 5.000 0.300]] \
    ring_in_parent unit [list [ok unit 10.000 5.000 0.300]] \
    rotated unit [list [ok unit 30.000 0.000 0.300]] \
    named_top unit_top [list [ok unit_top 0.000 0.000 0.300]] \
    nested_outer_open unit [list [ok unit 0.000 0.000 0.300]] \
    nested_outer_open_drawn_first unit [list [ok unit 0.000 0.000 0.300]] \
    capm_inside mim [list "PASS mim #1 at (0.000, 0.000): closed tap, li1 and met1 ring, no diffusion inside"] \
] {
    expect ring_passes_$name 0 [list $folder/$name.gds $cell] \
        [list {*}$lines "ring check PASS: 1 placement of 1 cell *"]
}
expect ring_passes_array 0 [list $folder/array.gds unit] [list \
    [ok unit 0.000 0.000 0.300] [ok unit 10.000 0.000 0.300] [ok unit 20.000 0.000 0.300] \
    "ring check PASS: 3 placements of 1 cell *"]

# Rings that fail, each for its own reason
set low "diffusion is 0.260 um from the tap loop, below the kit's diffusion to tap spacing of 0.270 um"
set open "no closed tap loop around it"
set part "no closed tap loop holds all of it, a loop holds only part of it"
foreach {name cell reason} [list \
    tap_gap unit $open \
    corner_kiss unit $open \
    li1_gap unit "li1 leaves the tap loop uncovered in 1 place, the first at (2.000, 2.550)" \
    met1_gap unit "met1 leaves the tap loop uncovered in 1 place, the first at (2.000, 2.550)" \
    outside unit $open \
    partial_diff unit $part \
    partial_poly unit $part \
    partial_capm mim $part \
    metal_only wires "holds no diffusion, poly or MIM to enclose" \
    clearance_0p26 unit $low \
    left_0p26 unit $low \
    right_0p26 unit $low \
    left_touching unit "diffusion is 0.000 um from the tap loop, *" \
    corner_0p255 unit "diffusion is 0.255 um from the tap loop, *" \
    nested_inner_open unit "met1 leaves the tap loop uncovered in 1 place, *" \
    nested_inner_open_drawn_last unit "met1 leaves the tap loop uncovered in 1 place, *" \
] {
    expect ring_fails_$name 1 [list $folder/$name.gds $cell] \
        [list "FAIL $cell #1 at (0.000, 0.000): $reason" "ring check FAIL: 1 of 1 placement *"]
}

# Two placements, one of them without a ring, in both orders
expect ring_fails_ringed_first 1 [list $folder/ringed_first.gds unit] [list \
    [ok unit 0.000 0.000 0.300] "FAIL unit #* at (20.000, 0.000): $open" "ring check FAIL: 1 of 2 placements *"]
expect ring_fails_unringed_first 1 [list $folder/unringed_first.gds unit] [list \
    "FAIL unit #* at (0.000, 0.000): $open" [ok unit 20.000 0.000 0.300] "ring check FAIL: 1 of 2 placements *"]
expect ring_fails_array_last_bare 1 [list $folder/array_last_bare.gds unit] [list \
    [ok unit 10.000 0.000 0.300] "FAIL unit #* at (20.000, 0.000): $open" "ring check FAIL: 1 of 3 placements *"]

# Missing and garbled inputs
set handle [open $folder/garbled.gds w]
puts $handle "this text is no GDS stream"
close $handle
set handle [open $folder/closed.gds rb]
set head [read $handle 300]
close $handle
set handle [open $folder/truncated.gds wb]
puts -nonewline $handle $head
close $handle
foreach {name arguments pattern} [list \
    missing_gds [list $folder/nokit.gds unit] "ring_check: GDS file '$folder/nokit.gds' does not exist" \
    folder_as_gds [list $folder unit] "ring_check: GDS file '$folder' is not a file" \
    garbled_gds [list $folder/garbled.gds unit] "ring_check: '$folder/garbled.gds' is not a GDS file*" \
    truncated_gds [list $folder/truncated.gds unit] "ring_check: cannot read GDS file '$folder/truncated.gds'*" \
    unknown_cell [list $folder/closed.gds nokit] "ring_check: cell 'nokit' is not in $folder/closed.gds" \
    no_placement [list $folder/two_tops.gds --top top spare] \
        "ring_check: cell 'spare' has no placement under the top cell 'top'" \
    two_tops [list $folder/two_tops.gds unit] "ring_check: the GDS has no single top cell (top cells: spare, top)*" \
    unknown_top [list $folder/closed.gds unit --top nokit] "ring_check: top cell 'nokit' is not in the GDS" \
    top_without_name [list $folder/closed.gds unit --top] "ring_check: --top needs a cell name" \
    unknown_option [list $folder/closed.gds unit --nokit] "ring_check: unknown option '--nokit'" \
    no_cell_names [list $folder/closed.gds] "ring_check: no cell names given*" \
    no_arguments {} "ring_check: no GDS file given" \
] {
    expect refuses_$name 2 $arguments [list $pattern]
}

# A klayout module that fails to import
file mkdir $folder/nomodule/klayout
set handle [open $folder/nomodule/klayout/__init__.py w]
puts $handle {raise ImportError("no klayout here")}
close $handle
set saved [expr {[info exists env(PYTHONPATH)] ? $env(PYTHONPATH) : ""}]
set env(PYTHONPATH) [file normalize $folder/nomodule]
expect refuses_without_klayout 2 [list $folder/closed.gds unit] \
    [list "ring_check: the klayout Python module is missing*"]
if {$saved eq ""} {unset env(PYTHONPATH)} else {set env(PYTHONPATH) $saved}

# Keep the caller's make flags (-n, -k, a job server) out of the make runs below
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {unset -nocomplain env($name)}

# The built mirror
puts "running make layouts"
flush stdout
lassign [test::run make --no-print-directory layouts] code output
test::case mirror_layout_built {
    expr {$code == 0 && [file exists build/gds/hm_mirror.gds] ? 1 : [string map {\n { | }} $output]}
}
expect mirror_ringed 0 [list build/gds/hm_mirror.gds hm_mirror] [list \
    [ok hm_mirror 0.000 0.000 0.300] "ring check PASS: 1 placement of 1 cell *"]

# The make target, with its reports kept apart from the build's own
set reports $folder/reports
puts "running make ringcheck"
flush stdout
lassign [test::run make --no-print-directory ringcheck RING_REPORTS=$reports] code output
test::case make_ringcheck_passes {
    set report ""
    if {[file exists $reports/hm_mirror.txt]} {
        set handle [open $reports/hm_mirror.txt]
        set report [read $handle]
        close $handle
    }
    expr {$code == 0 && [string match "*ring check PASS: *hm_mirror.gds*" $report]
        ? 1 : "exit $code, report '$report'"}
}
lassign [test::run make --no-print-directory ringcheck RING_REPORTS=$reports RINGED_hm_mirror=] code output
test::case make_ringcheck_refuses_unlisted {
    expr {$code != 0 && [string match "*RINGED_hm_mirror names no cell*" $output]
        ? 1 : "exit $code, output [string map {\n { | }} $output]"}
}

test::done
