# Stretcher benches on stand-ins

source [file join [file dirname [info script]] lib.tcl]
cd $test::root
set env(OMP_NUM_THREADS) 1

# Run a frame bench on a stand-in, then its post-processing on the log it
# wrote; return {code output}
proc frame_run {deck standin mode schedule} {
    set folder [file join $test::root build tests [file rootname [file tail $deck]]_$standin]
    lassign [test::standin $deck $standin $folder] code output
    if {$code} {return [list $code $output]}
    test::run tclsh benches/frames.tcl $mode [file join $folder frames.dat] {*}$schedule
}

# Sweep on ideal parts: T_st = (I_f T_f / C_f + 15 mV) C_st / I_st, so by
# hand the factor is 16 and the pedestal 15 mV / 3.125 mV/us = 4.8 us
lassign [frame_run benches/tf_sweep.sp ideal sweep {8 0.5 1 2 3 4 5 6 7 8}] code output
test::case sweep_ideal_factor {
    set factor [test::figure $output factor]
    expr {$code == 0 && [test::near $factor 16 0.03] ? 1 : "$code $factor"}
}
test::case sweep_ideal_pedestal {
    set pedestal [test::figure $output pedestal_us]
    expr {[test::near $pedestal 4.8 0.15] ? 1 : $pedestal}
}
test::case sweep_ideal_pulses {
    expr {[test::figure $output missing_pulses] == 0
        && [test::figure $output inl_ns] < 20 ? 1 : $output}
}

# Sweep with the comparator's inputs swapped: TST never rises, and the
# figures still print, with every frame counted as missing (finding 3)
lassign [frame_run benches/tf_sweep.sp swapped sweep {8 0.5 1 2 3 4 5 6 7 8}] code output
test::case sweep_swapped_reads_zero {
    expr {$code == 0 && [test::figure $output factor] == 0
        && [test::figure $output missing_pulses] == 10 ? 1 : "$code $output"}
}

# Overrange on ideal parts: the sinks recover at once, so the T_st at 8 us
# after each of the five out-of-range frames equals frame 1's to within
# the time step
lassign [frame_run benches/overrange.sp ideal overrange {8 8 150 8 177 8 184 8 189.5 8 189.8 8}] code output
test::case overrange_ideal {
    set error [test::figure $output tst_error_ns]
    expr {$code == 0 && [string is double -strict $error] && $error < 10 ? 1 : "$code $error"}
}

# Supply: 1.2 V across 1.2 MOhm is 1 uA, and the bench adds IBIAS's 12.5 nA
lassign [test::bench benches/supply.sp tests/cases/stretcher_resistor.spice 0] code output
test::case supply_by_hand {
    set current [test::figure $output iavg_ua]
    expr {$code == 0 && [test::near $current 1.0125 0.0005] ? 1 : "$code $current"}
}
lassign [test::bench benches/supply.sp tests/cases/stretcher_garbled.spice 0] code output
test::case supply_garbled {
    expr {$code != 0 && [test::figure $output iavg_ua] eq "" ? 1 : $output}
}

test::done
