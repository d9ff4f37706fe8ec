# Device set of the signed-off cells

source [file join [file dirname [info script]] lib.tcl]
cd $test::root
set config signoff/stretcher.toml

# Run the checker; return {exit-code output}
proc check {args} {
    test::run tclsh checks/device_set.tcl {*}$args
}

# The refusal lines of a run, joined for a failure message
proc refusals {output} {
    set lines [regexp -all -inline -line {^\S+:\d+: .*$} $output]
    lappend lines {*}[regexp -all -inline -line {^\S+: no such .*$} $output]
    join $lines "; "
}

# A passing run and a summary that says so
proc passes {result} {
    lassign $result code output
    if {$code == 0 && [regexp -line {^device set PASS: 0 refused and 0 missing} $output]} {
        return 1
    }
    return "exit $code: [refusals $output]"
}

# A failing run whose refusals are exactly the lines given as {line pattern}
proc refuses {result file expected} {
    lassign $result code output
    set got [regexp -all -inline -line "^[string map {. \\.} $file]:(\\d+): (.*)$" $output]
    set found {}
    foreach {- line reason} $got {lappend found [list $line $reason]}
    if {$code == 0 || ![regexp -line {^device set FAIL:} $output]
            || [llength $found] != [llength $expected]} {
        return "exit $code: [refusals $output]"
    }
    foreach want $expected have $found {
        lassign $want line pattern
        if {[lindex $have 0] != $line || ![string match $pattern [lindex $have 1]]} {
            return "exit $code: [refusals $output]"
        }
    }
    return 1
}

# Read the cells that the configuration signs off
puts "reading the cells of $config"
flush stdout
lassign [test::run tclsh checks/config_cells.tcl $config] code output
set cells [expr {$code ? {} : [split $output \n]}]
test::case devices_config_cells {
    expr {$code == 0 && [llength $cells] > 0 ? 1 : "exit $code: $output"}
}

# Read cells from an included file too, and refuse a cell without a name
lassign [test::run tclsh checks/config_cells.tcl tests/cases/devices_config.toml] code output
test::case devices_config_included {
    expr {$code == 0 && [split $output \n] eq {devices_included devices_top devices_row} ? 1 : "exit $code: $output"}
}
lassign [test::run tclsh checks/config_cells.tcl tests/cases/devices_config_nameless.toml] code output
test::case devices_config_nameless {
    expr {$code != 0 && [string match "*without a name*" $output] ? 1 : "exit $code: $output"}
}

# Extract every cell afresh, so that no earlier extraction is read
foreach cell $cells {
    file delete build/extracted/$cell.spice
}
puts "extracting [llength $cells] cells"
flush stdout
lassign [test::run signoff extract $config {*}$cells] code output
test::case devices_extract {
    set absent [lmap cell $cells {
        if {[file isfile build/extracted/$cell.spice]} continue
        set cell
    }]
    expr {$code == 0 && ![llength $absent] ? 1 : "exit $code, no netlist of $absent: [lindex [split $output \n] end]"}
}

# Check both netlists of every cell
foreach cell $cells {
    set schematic build/xschem/$cell.spice
    puts "checking $cell"
    flush stdout
    test::case devices_schematic_$cell {
        if {![file isfile $schematic]} {
            error "$schematic is missing; run make first"
        }
        passes [check $schematic]
    }
    test::case devices_extracted_$cell {
        if {![file isfile $schematic]} {
            error "$schematic is missing; run make first"
        }
        passes [check --schematic $schematic build/extracted/$cell.spice]
    }
}

# Check kit devices against the set and the limits on L
set cases tests/cases
puts "checking the cases of $cases"
flush stdout
test::case devices_pair_copy {passes [check $cases/devices_pair.spice]}
test::case devices_pair_nfet_01v8 {
    refuses [check $cases/devices_pair_nfet_01v8.spice] $cases/devices_pair_nfet_01v8.spice \
        {{11 "XMA2 in hm_pair: sky130_fd_pr__nfet_01v8 is outside the device set"}}
}
test::case devices_pfet_l0p3 {
    refuses [check $cases/devices_pfet_l0p3.spice] $cases/devices_pfet_l0p3.spice \
        {{3 "XM1 in devices_cell: sky130_fd_pr__pfet_01v8_lvt with L = 0.3 um, below 0.35 um"}}
}
test::case devices_pfet_l0p35 {passes [check $cases/devices_pfet_l0p35.spice]}
test::case devices_nvt_l0p4 {
    refuses [check $cases/devices_nvt_l0p4.spice] $cases/devices_nvt_l0p4.spice \
        {{3 "XM1 in devices_cell: sky130_fd_pr__nfet_03v3_nvt with L = 0.4 um, below 0.5 um"}}
}
test::case devices_nvt_l0p5 {passes [check $cases/devices_nvt_l0p5.spice]}
test::case devices_nvt_l0p9 {passes [check $cases/devices_nvt_l0p9.spice]}
test::case devices_nvt_l1 {
    refuses [check $cases/devices_nvt_l1.spice] $cases/devices_nvt_l1.spice \
        {{3 "XM1 in devices_cell: sky130_fd_pr__nfet_03v3_nvt with L = 1 um, above 0.9 um"}}
}
test::case devices_extracted_form {passes [check $cases/devices_extracted.spice]}

# Refuse lines and netlists that cannot be read
test::case devices_missing {
    lassign [check $cases/devices_missing.spice] code output
    expr {$code != 0 && [regexp -line {^tests/cases/devices_missing\.spice: no such netlist$} $output]
        && [regexp -line {^device set FAIL: 0 refused and 1 missing} $output] ? 1 : "exit $code: $output"}
}
test::case devices_garbled {
    refuses [check $cases/devices_garbled.spice] $cases/devices_garbled.spice \
        {{3 "unreadable: a quote or a brace is left open"}}
}
test::case devices_l_expression {
    refuses [check $cases/devices_l_expression.spice] $cases/devices_l_expression.spice \
        {{3 "unreadable: XM1 in devices_cell: L='2 * lmin' is not a number in um"}}
}
test::case devices_truncated {
    refuses [check $cases/devices_truncated.spice] $cases/devices_truncated.spice \
        {{2 "unreadable: .subckt devices_cell has no .ends"}}
}

# Refuse cells outside the hd library
test::case devices_cell_hdll {
    refuses [check $cases/devices_cell_hdll.spice] $cases/devices_cell_hdll.spice \
        {{4 "x2 in devices_cell: cell of sky130_fd_sc_hdll, outside sky130_fd_sc_hd"}}
}
test::case devices_cell_nokit {
    refuses [check $cases/devices_cell_nokit.spice] $cases/devices_cell_nokit.spice \
        {{3 "x1 in devices_cell: sky130_fd_sc_hd__nokit_1 is no cell of sky130_fd_sc_hd"}}
}

# Refuse a cell when the kit's library cannot be read
set kit $env(PDK_ROOT)
set env(PDK_ROOT) [file join $test::root build tests nokit]
set result [check $cases/devices_row.spice]
set env(PDK_ROOT) $kit
test::case devices_cell_nolibrary {
    refuses $result $cases/devices_row.spice {{3 "unreadable: x1 in devices_row: sky130_fd_sc_hd__inv_1 cannot be looked up: cannot read *"}}
}

# Follow the project's subcircuits, in the same netlist or another one
test::case devices_nested {
    refuses [check $cases/devices_nested.spice] $cases/devices_nested.spice \
        {{13 "XM1 in devices_inner: sky130_fd_pr__nfet_01v8 is outside the device set"}}
}
test::case devices_split_alone {
    refuses [check $cases/devices_split_top.spice] $cases/devices_split_top.spice \
        {{3 "X1 in devices_top: no .subckt devices_outer in the netlists checked"}}
}
test::case devices_split_both {
    passes [check $cases/devices_split_top.spice $cases/devices_split_cells.spice]
}

# Account for the standard cells' transistors in a flat netlist by its schematic
test::case devices_flat_row {
    passes [check --schematic $cases/devices_row.spice $cases/devices_row_flat.spice]
}
test::case devices_flat_row_alone {
    refuses [check $cases/devices_row_flat.spice] $cases/devices_row_flat.spice {
        {3 "X0 in devices_row: sky130_fd_pr__nfet_01v8 is outside the device set"}
        {4 "X1 in devices_row: sky130_fd_pr__pfet_01v8_hvt is outside the device set"}
    }
}
test::case devices_flat_row_extra {
    refuses [check --schematic $cases/devices_row.spice $cases/devices_row_extra.spice] \
        $cases/devices_row_extra.spice \
        {{6 "X3 in devices_row: sky130_fd_pr__nfet_01v8 is outside the device set"}}
}
test::case devices_row_mixed {
    refuses [check --schematic $cases/devices_row_mixed.spice $cases/devices_row_mixed.spice] \
        $cases/devices_row_mixed.spice \
        {{5 "XM2 in devices_row: sky130_fd_pr__nfet_01v8 is outside the device set"}}
}

test::done
