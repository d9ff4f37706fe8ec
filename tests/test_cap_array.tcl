# MIM array bench readings on known netlists

source [file join [file dirname [info script]] lib.tcl]
cd $test::root
set env(OMP_NUM_THREADS) 1
set deck benches/cap_array.sp

# Read the four figures of one run, or the error that stopped it
proc readings {netlist {ngspice ngspice}} {
    global deck
    lassign [test::bench $deck tests/cases/$netlist 1 $ngspice] code output
    if {$code} {
        return [dict create error "ngspice exited with $code"]
    }
    set figures [dict create]
    foreach name {c_f_ff c_st_ff c_fs_ff ratio} {
        dict set figures $name [test::figure $output $name]
    }
    return $figures
}

# Pass when every figure is within its tolerance of the expected value
proc expect {figures expected} {
    if {[dict exists $figures error]} {return [dict get $figures error]}
    foreach {name value tolerance} $expected {
        if {![test::near [dict get $figures $name] $value $tolerance]} {return $figures}
    }
    return 1
}

# One unit is 2 fF/um2 times (22.21 + 0.15) um squared at tt
set unit 999.9392

# Four equal ST units against one F unit
set figures [readings cap_ratio4.spice]
test::case cap_bench_ratio4 {
    expect $figures [list ratio 4 1e-9 c_f_ff $unit 0.01 c_st_ff [expr {4 * $unit}] 0.04 c_fs_ff 0 1e-9]
}

# Just past the upper limit and just inside it
set figures [readings cap_ratio4p013.spice]
test::case cap_bench_ratio4p013 {
    set ok [expect $figures {ratio 4.013 1e-5}]
    if {$ok eq "1" && [dict get $figures ratio] > 4.012} {list 1} else {list $ok}
}
set figures [readings cap_ratio4p011.spice]
test::case cap_bench_ratio4p011 {
    set ok [expect $figures {ratio 4.011 1e-5}]
    if {$ok eq "1" && [dict get $figures ratio] < 4.012} {list 1} else {list $ok}
}

# F and ST exchanged read a quarter
set figures [readings cap_swapped.spice]
test::case cap_bench_swapped {
    expect $figures [list ratio 0.25 1e-9 c_f_ff [expr {4 * $unit}] 0.04 c_st_ff $unit 0.01]
}

# A unit between F and ST reads as coupling and adds to both nodes
set figures [readings cap_coupled.spice]
test::case cap_bench_coupled {
    expect $figures [list c_fs_ff $unit 0.01 c_f_ff [expr {2 * $unit}] 0.02 \
        c_st_ff [expr {5 * $unit}] 0.05 ratio 2.5 1e-9]
}

# A garbled netlist, a missing one and a failing simulator must fail
foreach {name netlist ngspice} [list \
    garbled cap_garbled.spice ngspice \
    missing nokit.spice ngspice \
    failing cap_ratio4.spice [file join $test::root tests cases ngspice_failing] \
    silent cap_ratio4.spice [file join $test::root tests cases ngspice_garbled]] {
    set figures [readings $netlist $ngspice]
    test::case cap_bench_${name}_fails {
        if {[dict exists $figures error]} {list 1} elseif {[dict get $figures ratio] eq ""} {list 1} else {list $figures}
    }
}

test::done
