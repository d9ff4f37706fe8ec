# Digital row bench readings on stand-ins

source [file join [file dirname [info script]] lib.tcl]
cd $test::root
set env(OMP_NUM_THREADS) 1

# Run the frame bench on a stand-in built from the kit's cells, whose
# subcircuits come from the kit's own netlist
proc frame {name} {
    set folder [file join $test::root build tests]
    file mkdir $folder
    set netlist [file join $folder digital_row_$name.spice]
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set handle [open $netlist w]
    puts $handle "* Kit cells and the stand-in digital_row_$name"
    puts $handle ".include $library"
    puts $handle ".include [file join $test::root tests cases digital_row_$name.spice]"
    close $handle
    test::bench benches/digital_row.sp $netlist
}

# Check a figure against a range, or report it
proc between {output name low high} {
    set value [test::figure $output $name]
    expr {[string is double -strict $value] && $value > $low && $value < $high ? 1 : "$name = '$value'"}
}

# Row as drawn: set by the TF fall, reset by CMP, within a few gate delays
lassign [frame cells] code output
test::case frame_cells_ok {
    expr {$code == 0 && [test::figure $output ok] == 1 ? 1 : "exit $code, ok = '[test::figure $output ok]'"}
}
test::case frame_cells_set_delay {between $output tst_rise_ns 0.2 10}
test::case frame_cells_reset_delay {between $output reset_ns 0.1 10}
test::case frame_cells_en_f_ok {
    expr {[test::figure $output en_f_ok] == 1 ? 1 : "en_f_ok = '[test::figure $output en_f_ok]'"}
}
test::case frame_cells_en_f_end {between $output en_f_end_ns 0.05 10}
test::case frame_cells_en_f_fall {between $output en_f_fall_ns 0.05 10}

# EN_F from TF alone: it stays high while TF overlaps PRE, and TST still
# holds its logic, so only the EN_F judgement fails
lassign [frame en_tf] code output
test::case frame_en_tf {
    set ok [test::figure $output ok]
    set high [test::figure $output en_f_off_high]
    expr {$code == 0 && $ok ne "" && $ok == 0 && [test::figure $output tst_ok] == 1 && $high > 0.9
        ? 1 : "exit $code, ok = '$ok', en_f_off_high = '$high'"}
}

# RESET_B tied high: TST is never reset, whatever state it starts in
lassign [frame reset_high] code output
test::case frame_reset_high {
    set ok [test::figure $output ok]
    expr {$code == 0 && $ok ne "" && $ok == 0 && [test::figure $output reset_ns] eq ""
        ? 1 : "exit $code, ok = '$ok', reset_ns = '[test::figure $output reset_ns]'"}
}

# Clocked on the TF rise: TST goes high before the TF fall
lassign [frame clock_rise] code output
test::case frame_clock_rise {
    set ok [test::figure $output ok]
    set early [test::figure $output reset_high]
    expr {$code == 0 && $ok ne "" && $ok == 0 && $early > 0.6 ? 1 : "exit $code, ok = '$ok', reset_high = '$early'"}
}

# Garbled netlist: ngspice refuses it and no verdict comes out
lassign [frame garbled] code output
test::case frame_garbled {
    expr {($code != 0 || [regexp -nocase -line {^\s*error} $output])
        && [test::figure $output ok] eq "" ? 1 : "exit $code, ok = '[test::figure $output ok]'"}
}

test::done
