# Jitter bench tests

source [file join [file dirname [info script]] lib.tcl]
source [file join $test::root benches jitter.tcl]
cd $test::root

set folder [file join $test::root build tests jitter]
file delete -force $folder
file mkdir $folder

proc close_to {a b tolerance} {
    expr {[string is double -strict $a] && abs($a - $b) <= $tolerance * abs($b)}
}

# Sources of one corner, white and flicker given for every location
proc sources {white flicker {delay 5.0}} {
    set sources {}
    foreach {location net} {comparator xcmp_xb diode IBIAS st sinkst f sinkf} {
        set row [dict create net $net white $white flicker $flicker gain 1.0 \
            delay_us [expr {$location eq "comparator" ? $delay : 0}] \
            pole_khz [expr {$location eq "diode" ? 1e9 : 0}]]
        foreach column {sigma_white sigma_100hz sigma_1khz sigma_10khz sigma_100khz} {
            dict set row $column 1e-10
        }
        dict set sources $location $row
    }
    return $sources
}

# Run the bench script with the environment of a corner
proc bench {args} {
    global folder
    set ::env(SIGNOFF_HEADER) [file join $folder none.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder none.spice]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_TEMP) 27
    puts "running the jitter bench with $args"
    flush stdout
    test::run tclsh benches/jitter.tcl {*}$args
}

# Reading the frames: the rms of T_st after the first frame, over 16
test::case measure_hand {
    # T_st of frames 1 to 4 move by 0, 1.6, -1.6 and 0 us: the sample rms
    # is sqrt(5.12 / 3) = 1.30639 us, 81.650 ns at the input
    lassign [jitter::measure tests/cases/frames_jitter_known.dat 5] jitter mean count
    expr {[close_to $jitter 81.6497 1e-4] && [close_to $mean 133.0 1e-6] && $count == 4}
}
test::case measure_leaves_first_frame {
    lassign [jitter::measure tests/cases/frames_jitter_flat.dat 5] jitter
    expr {abs($jitter) < 1e-6 ? 1 : $jitter}
}
test::case measure_refuses_missing_pulse {
    expr {[catch {jitter::measure tests/cases/frames_jitter_nopulse.dat 5} message] == 1
        && [string match "*frame 2 has 0 TST pulses*" $message]}
}
test::case measure_refuses_other_schedule {
    expr {[catch {jitter::measure tests/cases/frames_jitter_known.dat 6}] == 1}
}
test::case measure_refuses_missing_log {
    expr {[catch {jitter::measure [file join $folder none.dat] 5}] == 1}
}

# Window integral: white noise gives S T / 2 exactly
test::case window_white_hand {
    close_to [jitter::window 1e-26 0.0 8e-6] 4e-32 1e-12
}
test::case window_flicker_bounded {
    # Above zero, and below K T^2 ln(1e8 / 100), since sin(x)^2 <= x^2
    set variance [jitter::window 0.0 1e-24 8e-6]
    expr {$variance > 0.0 && $variance < 1e-24 * 64e-12 * log(1e6)}
}

# Hand calculation with white noise alone
test::case hand_white {
    # kT/C at 27 C of 1 pF and 4 pF: sqrt(1.380649e-23 * 300.15 * 1.25e12)
    # = 72.0 uV. I_f over 8 us: sqrt(1e-26 * 4e-6) / 1 pF = 0.2 mV. I_st over
    # 128 us: sqrt(1e-26 * 64e-6) / 4 pF = 0.2 mV. The comparator over
    # 1 / (2 * 5 us) = 100 kHz: sqrt(1e-26 * 1e5) = 31.6 nV. The total,
    # 0.29192 mV, over 50 nA / 1 pF is 5.8385 ns.
    set sources [sources 1e-26 0.0]
    dict set sources diode white 0.0
    set hand [jitter::hand $sources 1e-12 4e-12 27]
    expr {[close_to [dict get $hand hand_ktc_mv] 0.0720 1e-3]
        && [close_to [dict get $hand hand_f_mv] 0.2 1e-4]
        && [close_to [dict get $hand hand_st_mv] 0.2 1e-4]
        && [close_to [dict get $hand hand_bandwidth_khz] 100.0 1e-4]
        && [close_to [dict get $hand hand_ns] 5.8385 1e-3] ? 1 : $hand}
}
test::case hand_diode_hand {
    # With no pole, 16 * 1e-26 * 4e-6 / 1 pF^2 + 1e-26 * 64e-6 / 4 pF^2 is
    # 6.8e-7 V^2, 0.8246 mV (the integral starts at 100 Hz, 0.2% low)
    set sources [sources 0.0 0.0]
    dict set sources diode white 1e-26
    close_to [dict get [jitter::hand $sources 1e-12 4e-12 27] hand_diode_mv] 0.8246 3e-3
}
test::case hand_diode_gate_pole {
    # A pole at 3.9 kHz removes most of it: the 8 us window's share then
    # lies near 16 * 1e-26 * (3.9 kHz pi / 2) * (8 us)^2 / 1 pF^2
    set sources [sources 0.0 0.0]
    dict set sources diode white 1e-26
    dict set sources diode pole_khz 3.9
    set millivolts [dict get [jitter::hand $sources 1e-12 4e-12 27] hand_diode_mv]
    set bound [expr {1e3 * sqrt(16 * 1e-26 * 3.9e3 * acos(-1.0) / 2 * 64e-12 / 1e-24)}]
    expr {$millivolts > 0.9 * $bound && $millivolts < 0.8246 ? 1 : "$millivolts against $bound"}
}
test::case hand_refuses_missing_pole {
    set sources [sources 1e-26 0.0]
    dict set sources diode pole_khz 0
    expr {[catch {jitter::hand $sources 1e-12 4e-12 27}] == 1}
}
test::case hand_hotter_is_larger {
    set cold [dict get [jitter::hand [sources 1e-26 0.0] 1e-12 4e-12 -40] hand_ktc_mv]
    set hot [dict get [jitter::hand [sources 1e-26 0.0] 1e-12 4e-12 85] hand_ktc_mv]
    close_to [expr {$hot / $cold}] [expr {sqrt(358.15 / 233.15)}] 2e-3
}

# Breakpoints of the sources against the frame's edges: 0.5 us past each
# 2 us meets the kT/C pulse at 12.5 us, which stopped ngspice
test::case clear_refuses_edge {
    set jitter::offset 0.25
    set refused [catch {jitter::clear 2e-6 {0 12 12.5 14 22}}]
    set jitter::offset 0.375
    expr {$refused == 1}
}
test::case clear_passes_off_edges {
    expr {[catch {jitter::clear 2e-6 {0 0.01 12 12.5 13.51 14 22 6}}] == 0}
}
test::case clear_refuses_drift {
    expr {[catch {jitter::clear 5e-6 {0}}] == 1}
}

# Nets of the sources
set text ".subckt stretcher VDD VSS IBIAS PRE TF TST\nM1 sinkst IBIAS VSS VSS nfet\nM2 xcmp_xb a b c nfet\n.ends"
set ports {VDD VSS IBIAS PRE TF TST}
test::case node_port {
    expr {[jitter::node ibias $text $ports] eq "IBIAS"}
}
test::case node_inside {
    expr {[jitter::node sinkst $text $ports] eq "xdut.sinkst"}
}
test::case node_refuses_missing {
    expr {[catch {jitter::node sinkf $text $ports}] == 1}
}

# Every mode writes the same sources, so that each draws the same numbers
proc sigmas {lines} {
    set found {}
    foreach line $lines {
        if {[regexp {^V(\S+) .* trrandom\(2 \S+ \S+ (\S+) 0\)$} $line -> name sigma]} {
            dict set found $name $sigma
        }
    }
    return $found
}
set text ".subckt stretcher VDD VSS IBIAS PRE TF TST\nM1 sinkst sinkf xcmp_xb VSS nfet\n.ends"
foreach mode $jitter::modes {
    set written($mode) [sigmas [jitter::network [sources 1e-26 1e-24] $mode 1e-6 $text $ports]]
}
test::case network_same_sources {
    set names [lsort [dict keys $written(all)]]
    set same 1
    foreach mode $jitter::modes {
        if {[lsort [dict keys $written($mode)]] ne $names} {
            set same $mode
        }
    }
    expr {[llength $names] == 20 && $same eq "1" ? 1 : "$same [llength $names]"}
}
test::case network_floor_is_zero {
    expr {[lsort -unique [dict values $written(none)]] eq "0"}
}
test::case network_comparator_alone {
    set wrong {}
    dict for {name sigma} $written(comparator) {
        if {[string match comparator_* $name] != ($sigma != 0.0)} {
            lappend wrong $name
        }
    }
    expr {$wrong eq "" ? 1 : $wrong}
}
test::case network_white_has_no_poles {
    set wrong {}
    dict for {name sigma} $written(white) {
        if {[string match *_white $name] != ($sigma != 0.0)} {
            lappend wrong $name
        }
    }
    expr {$wrong eq "" ? 1 : $wrong}
}
test::case network_flicker_has_no_white {
    set wrong {}
    dict for {name sigma} $written(flicker) {
        if {[string match *_white $name] == ($sigma != 0.0)} {
            lappend wrong $name
        }
    }
    expr {$wrong eq "" ? 1 : $wrong}
}
test::case ktc_off_in_flicker_mode {
    set lines [jitter::ktc flicker 1e-12 4e-12 27]
    regexp {Bktc_vf \S+ VSS I = (\S+) \*} [join $lines \n] -> current
    expr {$current == 0.0}
}
test::case network_scale {
    # 1e-10 A is written as 0.1 V, which a transconductance of 1 nS returns
    expr {[dict get $written(all) st_white] == 0.1}
}
test::case ktc_charge_hand {
    # sqrt(k 300.15 K 1 pF) = 64.37 aC, pushed over 1.01 us: 63.74 pA
    set lines [jitter::ktc all 1e-12 4e-12 27]
    regexp {Bktc_vf \S+ VSS I = (\S+) \*} [join $lines \n] -> current
    close_to $current 63.735e-12 1e-3
}
test::case ktc_off_in_comparator_mode {
    set lines [jitter::ktc comparator 1e-12 4e-12 27]
    regexp {Bktc_vf \S+ VSS I = (\S+) \*} [join $lines \n] -> current
    expr {$current == 0.0}
}

# The command refuses what it cannot run
test::case refuses_unknown_mode {
    lassign [bench loud] code output
    expr {$code != 0 && [string match *usage* $output]}
}
test::case refuses_bad_seed {
    set ::env(SIGNOFF_CORNER) tt
    lassign [bench all -seed 0] code output
    expr {$code != 0 && [string match "*seed*not a positive whole number*" $output] ? 1 : $output}
}
test::case refuses_missing_environment {
    set ::env(SIGNOFF_CORNER) tt
    unset -nocomplain ::env(SIGNOFF_TEMP)
    lassign [test::run tclsh benches/jitter.tcl all] code output
    expr {$code != 0 && [string match "*SIGNOFF_*is not set*" $output]}
}
test::case refuses_missing_corner {
    set ::env(SIGNOFF_CORNER) nocorner
    lassign [bench all] code output
    expr {$code != 0 && [string match "*no comparator source at nocorner*" $output] ? 1 : $output}
}

test::done
