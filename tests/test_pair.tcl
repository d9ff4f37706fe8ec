# Bench readings on known input pairs

source [file join [file dirname [info script]] lib.tcl]
cd $test::root
set cases [file join $test::root tests cases]

# Read the three offsets and the mid one, refusing anything else
proc offsets {output} {
    set values {}
    foreach value [test::values $output offset_mv] {
        if {![string is double -strict $value]} {error "offset_mv '$value' is not a number"}
        lappend values $value
    }
    if {[llength $values] != 3} {error "[llength $values] values of offset_mv, not 3"}
    set mid [test::values $output offset_mid_mv]
    if {[llength $mid] != 1 || [lindex $mid 0] != [lindex $values 1]} {
        error "offset_mid_mv '$mid' is not the second offset_mv"
    }
    return $values
}

# Pass when every value lies in [low, high], else return the values
proc within {values low high} {
    foreach value $values {
        if {$value < $low || $value > $high} {return $values}
    }
    return 1
}

proc pair {variant {simulator ngspice}} {
    global cases
    offsets [test::simulate benches/pair.sp [file join $cases pair_$variant.spice] $simulator]
}

# Read a matched pair, swapped inputs, and offsets just past and just inside 18 mV
test::case pair_bench_matched {within [pair matched] -0.2 0.2}
test::case pair_bench_swapped {within [pair swapped] -17 -13}
test::case pair_bench_past {within [pair past] 18.0 19.0}
test::case pair_bench_inside {within [pair inside] 17.0 18.0}

# Compare three fingers against two in deep weak inversion with n kT/q ln(1.5)
# The formula with n = 1.3 at 27 C gives 13.63 mV. A 15% tolerance still
# catches a factor of 2 and a swapped sign.
set hand [expr {1.3 * 1.380649e-23 * 300.15 / 1.602177e-19 * log(1.5) * 1000}]
puts "weak inversion formula: [format %.2f $hand] mV"
test::case pair_bench_weak_inversion {within [pair weak] [expr {0.85 * $hand}] [expr {1.15 * $hand}]}

# Fail on no crossing, a garbled netlist and a failing or garbled simulator
foreach {name variant simulator} [list \
    uncrossed uncrossed ngspice \
    garbled garbled ngspice \
    ngspice_failing matched [file join $cases ngspice_failing] \
    ngspice_garbled matched [file join $cases ngspice_garbled]] {
    test::case pair_bench_$name {
        set failed [catch {pair $variant $simulator} message]
        puts "  $name: $message"
        expr {$failed ? 1 : "read $message"}
    }
}

# Print the gate capacitance of the drawn schematic at tt
# B carries 1.31 times A's gate area.
set output [test::simulate tests/cases/pair_cgg.sp build/xschem/hm_pair.spice]
set cgg_a [test::figure $output cgg_a_ff]
set cgg_b [test::figure $output cgg_b_ff]
puts "cgg_a_ff = $cgg_a"
puts "cgg_b_ff = $cgg_b"
test::case pair_cgg_ratio {
    expr {[string is double -strict $cgg_a] && [string is double -strict $cgg_b]
        && $cgg_a > 0 && $cgg_b / $cgg_a > 1.2 && $cgg_b / $cgg_a < 1.4 ? 1 : "$cgg_a $cgg_b"}
}

test::done
