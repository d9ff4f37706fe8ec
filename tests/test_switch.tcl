# Switched cell bench readings on known stand-ins

source [file join [file dirname [info script]] lib.tcl]
cd $test::root
set env(OMP_NUM_THREADS) 1

# Run a deck on a stand-in, which holds no kit device
proc stand_in {deck name} {
    test::bench benches/$deck.sp tests/cases/switch_$name.spice 0
}

# A run that ngspice or the deck refuses, with no figure printed
proc refused {result figure} {
    lassign $result code output
    expr {($code != 0 || [regexp -nocase -line {^\s*error} $output])
        && [test::figure $output $figure] eq ""}
}

# Injection: none, and the same at every node voltage
lassign [stand_in switch ideal] code output
set steps [test::values $output inj_mv]
test::case injection_none {
    expr {$code == 0 && [llength $steps] == 5
        && [test::near [test::figure $output injection_spread_mv] 0 0.01] ? 1 : $steps}
}

# Hand value for 1 fF from EN: 1.2 V x 1 fF / 1.001 pF = 1.1988 mV, downwards
lassign [stand_in switch cap1f] code output
set steps [test::values $output inj_mv]
test::case injection_by_hand {
    set ok [expr {$code == 0 && [llength $steps] == 5}]
    foreach step $steps {
        if {![test::near $step -1.1988 0.03]} {set ok 0}
    }
    if {$ok} {list 1} else {list $steps}
}
test::case injection_constant_spread {
    set spread [test::figure $output injection_spread_mv]
    expr {[test::near $spread 0 0.01] ? 1 : $spread}
}

# Spread just past and just inside 2 mV, largest step at either end
foreach {name past largest} {
    spread_past_last 1 end
    spread_inside_last 0 end
    spread_past_first 1 0
    spread_inside_first 0 0
} {
    lassign [stand_in switch $name] code output
    set steps [test::values $output inj_mv]
    set spread [test::figure $output injection_spread_mv]
    test::case injection_$name {
        set sizes [lmap step $steps {expr {abs($step)}}]
        set biggest [lindex [lsort -real -decreasing $sizes] 0]
        set hand [expr {[tcl::mathfunc::max {*}$steps] - [tcl::mathfunc::min {*}$steps]}]
        expr {$code == 0 && [llength $steps] == 5
            && [lindex $sizes $largest] == $biggest
            && [test::near $spread $hand 1e-4]
            && ($past ? $spread > 2.0 && $spread < 2.2 : $spread < 2.0 && $spread > 1.8)
            ? 1 : "$spread from $steps"}
    }
}

# Broken cells and runs: no figure may come out
foreach name {stuck open nomodel garbled} {
    set result [stand_in switch $name]
    test::case injection_$name {refused $result injection_spread_mv}
}

# Leakage just past and just inside 5 pA, largest at VDD or at VDD - 0.4 V
foreach {name past} {
    leak_past_high 1
    leak_inside_high 0
    leak_past_low 1
    leak_inside_low 0
} {
    lassign [stand_in switch_leakage $name] code output
    set leak [test::figure $output leak_pa]
    set readings [test::values $output leak_into_cap_pa]
    test::case $name {
        set end [expr {[string match *high $name] ? "end" : 0}]
        expr {$code == 0 && [llength $readings] == 9
            && [test::near [expr {abs([lindex $readings $end])}] $leak 1e-3]
            && ($past ? $leak > 5.0 && $leak < 5.2 : $leak < 5.0 && $leak > 4.8)
            ? 1 : "$leak from $readings"}
    }
}

# Capacitance on CAP: the 1 fF from EN, and none
foreach {name farads} {cap1f 1.0 ideal 0.0} {
    lassign [stand_in switch_leakage $name] code output
    test::case leak_bench_cap_$name {
        set cap [test::figure $output cap_ff]
        expr {$code == 0 && [test::near $cap $farads 0.01] ? 1 : $cap}
    }
}

foreach name {nomodel garbled} {
    set result [stand_in switch_leakage $name]
    test::case leak_$name {refused $result leak_pa}
}

test::done
