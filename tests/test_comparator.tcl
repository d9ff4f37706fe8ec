# Comparator and mirror noise bench readings on known stand-ins

source [file join [file dirname [info script]] lib.tcl]
cd $test::root
set env(OMP_NUM_THREADS) 1
set cases [file join $test::root tests cases]

# Run a deck on a stand-in, which holds no kit device
proc stand_in {deck name {simulator ngspice}} {
    test::bench benches/$deck.sp tests/cases/$name.spice 0 $simulator
}

# Read exactly count numbers printed under a name
proc numbers {output name count} {
    set values [test::values $output $name]
    if {[llength $values] != $count} {error "[llength $values] values of $name, not $count"}
    foreach value $values {
        if {![string is double -strict $value]} {error "$name '$value' is not a number"}
    }
    return $values
}

# Pass when each value lies within tolerance of its hand figure
proc close_to {values hands tolerance} {
    foreach value $values hand $hands {
        if {![test::near $value $hand $tolerance]} {return "$values against $hands"}
    }
    expr {[llength $values] == [llength $hands]}
}

# Print the read and the hand figures side by side
proc show {name values hands} {
    puts "  $name: read [join $values {, }]; hand [join [lmap hand $hands {format %.6g $hand}] {, }]"
}

# Pass when the deck or ngspice stops with an error, or no figure comes out
proc refused {result figure} {
    lassign $result code output
    set message [lindex [regexp -all -inline -line {^.*(?:\.sp:|[Ee]rror).*$} $output] 0]
    puts "  exit $code, $figure '[test::figure $output $figure]', $message"
    expr {$code != 0 || ![string is double -strict [test::figure $output $figure]]}
}

set ln2 [expr {log(2)}]
set kT [expr {1.380649e-23 * 300.15}]

# Trip points go through 6-digit strings in the deck, so V_st steps by 10 uV
# near 1.2 V and a trip point reads within 5 uV. The delays carry a few ns
# from the stand-in's tanh edge, which spans about 0.2 us of the ramp.
set trip_tolerance 0.006
set delay_tolerance 0.015

# Comparator bench: the ideal stand-in, whose 1 Mohm x 1 pF on CMP delays it
# by 1 us ln 2
lassign [stand_in comparator comparator_ideal] code output
test::case comparator_trip_ideal {
    set trips [numbers $output trip_mv 3]
    show trip_mv $trips {15 15 15}
    expr {$code == 0 && [close_to $trips {15 15 15} $trip_tolerance] == 1
        && [numbers $output trip_mid_mv 1] == [lindex $trips 1]
        && [test::near [test::figure $output trip_spread_mv] 0 [expr {2 * $trip_tolerance}]]
        ? 1 : $trips}
}
test::case comparator_delay_ideal {
    set delays [numbers $output delay_us 3]
    set hand $ln2
    show delay_us $delays [list $hand $hand $hand]
    close_to $delays [list $hand $hand $hand] $delay_tolerance
}
test::case comparator_sense_ideal {expr {[numbers $output sense 1] == 1}}

# Read input capacitors and a supply current of 400 nA, then 500 nA crossed
lassign [stand_in comparator comparator_loaded] code output
test::case comparator_input_capacitance {
    set read [list [numbers $output cinp_ff 1] [numbers $output cinn_ff 1]]
    show "cinp_ff, cinn_ff" $read {61 244}
    expr {[test::near [lindex $read 0] 61 0.61] && [test::near [lindex $read 1] 244 2.44] ? 1 : $read}
}
test::case comparator_current_order {
    set currents [numbers $output current_na 2]
    show current_na $currents {400 500}
    close_to $currents {400 500} 4
}

# Read trip points just past and just inside 0. A trip point below 0 reads
# crossed at equal inputs, so CMP is already high when the swapped ramp
# starts and the sense reads 0 as well.
foreach {name hand sense} {trip_past -0.2 0 trip_inside 0.2 1} {
    lassign [stand_in comparator comparator_$name] code output
    test::case comparator_$name {
        set trips [numbers $output trip_mv 3]
        show trip_mv $trips [list $hand $hand $hand]
        set sign [expr {$hand < 0 ? [tcl::mathfunc::max {*}$trips] < 0 : [tcl::mathfunc::min {*}$trips] > 0}]
        expr {$code == 0 && $sign && [close_to $trips [list $hand $hand $hand] $trip_tolerance] == 1
            && [numbers $output sense 1] == $sense ? 1 : $trips}
    }
}

# Read delays just past and just inside 10 us, from an RC on CMP
foreach {name hand} {delay_past 10.2 delay_inside 9.8} {
    lassign [stand_in comparator comparator_$name] code output
    test::case comparator_$name {
        set delays [numbers $output delay_us 3]
        show delay_us $delays [list $hand $hand $hand]
        set side [expr {$hand > 10 ? [tcl::mathfunc::min {*}$delays] > 10 : [tcl::mathfunc::max {*}$delays] < 10}]
        expr {$code == 0 && $side && [close_to $delays [list $hand $hand $hand] $delay_tolerance] == 1
            ? 1 : $delays}
    }
}

# Read supply currents just past and just inside 600 nA
foreach {name hand} {current_past 605 current_inside 595} {
    lassign [stand_in comparator comparator_$name] code output
    test::case comparator_$name {
        set currents [numbers $output current_na 2]
        show current_na $currents [list $hand $hand]
        close_to $currents [list $hand $hand] 0.5
    }
}

# Pick the spread with the largest value at either end of the common-mode range
set spreads {}
foreach {name hands} {trip_rising {10 15 18.5} trip_falling {20 15 11.5}} {
    lassign [stand_in comparator comparator_$name] code output
    test::case comparator_$name {
        set trips [numbers $output trip_mv 3]
        set spread [numbers $output trip_spread_mv 1]
        lappend spreads $spread
        show trip_mv $trips $hands
        show trip_spread_mv $spread 8.5
        expr {[close_to $trips $hands $trip_tolerance] == 1
            && [test::near $spread 8.5 [expr {2 * $trip_tolerance}]]
            && [test::near $spread [expr {[tcl::mathfunc::max {*}$trips] - [tcl::mathfunc::min {*}$trips]}] 1e-6]
            ? 1 : "$trips spread $spread"}
    }
}
test::case comparator_trip_spread_both_orders {
    expr {[llength $spreads] == 2 && [test::near {*}$spreads [expr {2 * $trip_tolerance}]] ? 1 : $spreads}
}

set spreads {}
foreach {name sign} {delay_rising 1 delay_falling -1} {
    set hands [lmap shift {-0.25 0 0.175} {expr {4 * (1 + 2 * $sign * $shift)}}]
    lassign [stand_in comparator comparator_$name] code output
    test::case comparator_$name {
        set delays [numbers $output delay_us 3]
        set spread [numbers $output delay_spread_us 1]
        lappend spreads $spread
        show delay_us $delays $hands
        show delay_spread_us $spread 3.4
        expr {[close_to $delays $hands $delay_tolerance] == 1
            && [test::near $spread 3.4 $delay_tolerance]
            && [test::near $spread [expr {[tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]}] 1e-6]
            ? 1 : "$delays spread $spread"}
    }
}
test::case comparator_delay_spread_both_orders {
    expr {[llength $spreads] == 2 && [test::near {*}$spreads $delay_tolerance] ? 1 : $spreads}
}

# Sense: with swapped inputs CMP stays low 60 mV past the trip point, so the
# deck quits in the trip search before it reaches the sense run. A comparator
# that rises on either sign reads sense 0.
test::case comparator_swapped {
    lassign [set result [stand_in comparator comparator_swapped]] code output
    expr {[refused $result sense] && [string match "*does not rise with V_st 60 mV below*" $output]}
}
lassign [stand_in comparator comparator_magnitude] code output
test::case comparator_magnitude {
    set sense [numbers $output sense 1]
    puts "  sense: read $sense; hand 0"
    expr {$code == 0 && $sense == 0 ? 1 : $sense}
}

# Broken comparators, netlist and simulators: no sense may come out
foreach {name variant simulator} [list \
    never never ngspice \
    stuck stuck ngspice \
    slow slow ngspice \
    garbled garbled ngspice \
    ngspice_failing ideal [file join $cases ngspice_failing] \
    ngspice_garbled ideal [file join $cases ngspice_garbled]] {
    test::case comparator_$name {refused [stand_in comparator comparator_$variant $simulator] sense}
}

# Frame bench: T_st = 16 T_f + 15 mV / 3.125 mV/us + the RC's 1 us ln 2 + the
# 0.5 ns half edge of the sink. After the completed conversion of the first
# frame, C_st recharges through 1 kohm, so V_st comes within 15 mV of V_f
# 4 ns ln(417 mV / 15 mV) after the switch closes at 0.6 ns, and CMP falls
# a further 1 us ln 2 later, against the TF fall 14.5 us into frame 1.
set delay $ln2
set gap [expr {0.8 - 0.015 - 3.125e-3 * $delay}]
set recovery [expr {14.5 - 0.0006 - 0.004 * log((1.2 - $gap) / 0.015) - $delay}]
foreach {name factor pedestal} [list \
    ideal 16 [expr {4.8 + 0.0005 + $delay}] \
    cinp10 [expr {16 / 1.01}] [expr {4.8 + 0.0005 + $delay}] \
    cinn40 [expr {16 * 1.01}] [expr {4.8 * 1.01 + 0.0005 + $delay}]] {
    lassign [stand_in comparator_frame comparator_$name] code output
    test::case frame_$name {
        set read [list [numbers $output factor 1] [numbers $output factor_shift_pct 1] \
            [numbers $output pedestal_us 1] [numbers $output inl_ns 1] \
            [numbers $output recovery_margin_us 1]]
        set hands [list $factor [expr {100 * ($factor / 16 - 1)}] $pedestal 0 $recovery]
        show "factor, factor_shift_pct, pedestal_us, inl_ns, recovery_margin_us" $read $hands
        lassign $read factor_read shift_read pedestal_read inl_read recovery_read
        expr {$code == 0 && [test::near $factor_read $factor 0.01]
            && [test::near $shift_read [lindex $hands 1] 0.0625]
            && [test::near $pedestal_read $pedestal 0.02]
            && [test::near $inl_read 0 1]
            && [test::near $recovery_read $recovery 0.02] ? 1 : $read}
    }
}

# Input loads just past and just inside the 0.5% limit on either side
foreach {name capacitance side} {
    cinp_past 5.1 -1 cinp_inside 4.9 -1 cinn_past 20.4 1 cinn_inside 19.6 1
} {
    set hand [expr {$side < 0 ? 100 * (1 / (1 + $capacitance / 1000.0) - 1)
        : 100 * $capacitance / 4000.0}]
    lassign [stand_in comparator_frame comparator_$name] code output
    test::case frame_$name {
        set read [numbers $output factor_shift_pct 1]
        show factor_shift_pct $read $hand
        set past [expr {abs($read) > 0.5}]
        expr {$code == 0 && [test::near $read $hand 0.005]
            && $past == [string match *past $name] ? 1 : $read}
    }
}

# A comparator that never rises, one stuck high, and one that misses the frame
# whose V_f stays within 50 mV of VDD must stop the frame bench
foreach name {never stuck headroom} {
    test::case frame_$name {refused [stand_in comparator_frame comparator_$name] factor}
}

# Noise bench: the input-referred density is 1 Mohm's sqrt(4kTR) at 27 C, and
# out1's series resistor adds its own divided by the gain A / (1 + j f / f_p)
proc noise_hand {frequency series gain pole} {
    global kT
    expr {sqrt(4 * $kT * (1e6 + $series * (1 + ($frequency / $pole) ** 2) / $gain ** 2))}
}
foreach {name bandwidth series} {wide 200e3 0 narrow 50e3 1e6} {
    set gain 1000.0
    set pole [expr {$bandwidth / $gain}]
    set unity [expr {$pole * sqrt($gain ** 2 - 1)}]
    set densities [lmap frequency {100 1e3 1e4 1e5} {expr {1e9 * [noise_hand $frequency $series $gain $pole]}}]
    set power [expr {4 * $kT * (1e6 * ($unity - 100) + $series / $gain ** 2
        * (($unity - 100) + ($unity ** 3 - 100 ** 3) / (3 * $pole ** 2)))}]
    set vn [expr {1e3 * sqrt($power)}]
    set hand_vn($name) $vn
    lassign [stand_in comparator_noise comparator_noise_$name] code output
    set noise($name) $output
    test::case noise_${name}_bandwidth {
        set read [numbers $output bandwidth_khz 1]
        show bandwidth_khz $read [expr {$unity / 1e3}]
        expr {$code == 0 && abs($read / ($unity / 1e3) - 1) < 0.005 ? 1 : $read}
    }
    test::case noise_${name}_density {
        set read [lmap figure {vn_100hz_nv vn_1khz_nv vn_10khz_nv vn_100khz_nv} {numbers $output $figure 1}]
        show "vn_100hz_nv .. vn_100khz_nv" $read $densities
        set ok 1
        foreach value $read hand $densities {
            if {abs($value / $hand - 1) > 0.005} {set ok 0}
        }
        if {$ok} {list 1} else {list $read}
    }
    test::case noise_${name}_vn {
        set read [numbers $output vn_mv 1]
        show vn_mv $read $vn
        expr {abs($read / $vn - 1) < 0.01 ? 1 : $read}
    }
}

# The wide stage's noise is white, so the flicker part must come out near 0
test::case noise_wide_flicker {
    set read [numbers $noise(wide) white_mv 1]
    set flicker [numbers $noise(wide) flicker_mv 1]
    show "white_mv, flicker_mv" [list $read $flicker] [list $hand_vn(wide) 0]
    expr {abs($read / $hand_vn(wide) - 1) < 0.01 && $flicker < 0.05 * $read ? 1 : $flicker}
}

# Input noise just past and just inside 0.72 mV, from the resistor at INN
foreach {name resistance} {past 160.8e6 inside 152.1e6} {
    set unity [expr {200.0 * sqrt(1000.0 ** 2 - 1)}]
    set hand [expr {1e3 * sqrt(4 * $kT * $resistance * ($unity - 100))}]
    lassign [stand_in comparator_noise comparator_noise_$name] code output
    test::case noise_$name {
        set read [numbers $output vn_mv 1]
        show vn_mv $read $hand
        expr {$code == 0 && abs($read / $hand - 1) < 0.005
            && ($read > 0.72) == ($name eq "past") ? 1 : $read}
    }
}

# No gain, a gain that does not fall to 1 by 100 MHz, and a garbled netlist
foreach {name variant} {
    nogain comparator_noise_nogain
    unbounded comparator_noise_unbounded
    garbled comparator_garbled
} {
    test::case noise_$name {refused [stand_in comparator_noise $variant] vn_mv}
}

# Mirror noise bench: sqrt(4kT/R) of 1 Gohm on ST and 250 Mohm on F, over 1 MHz
lassign [stand_in mirror_noise mirror_noise_resistors] code output
foreach {sink resistance} {ist 1e9 if 250e6} {
    set density [expr {1e15 * sqrt(4 * $kT / $resistance)}]
    set rms [expr {$density * 1e-3 * sqrt(1e6 - 100)}]
    test::case mirror_noise_$sink {
        set read [lmap figure {100hz 1khz 10khz 100khz} {numbers $output ${sink}_${figure}_fa 1}]
        set total [numbers $output ${sink}_rms_pa 1]
        show "${sink}_100hz_fa .. ${sink}_100khz_fa" $read [lrepeat 4 $density]
        show ${sink}_rms_pa $total $rms
        set ok [expr {$code == 0 && abs($total / $rms - 1) < 0.02}]
        foreach value $read {
            if {abs($value / $density - 1) > 0.02} {set ok 0}
        }
        if {$ok} {list 1} else {list "$read $total"}
    }
}
test::case mirror_noise_garbled {refused [stand_in mirror_noise mirror_noise_garbled] ist_rms_pa}

test::done
