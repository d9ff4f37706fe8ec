# Precharge bench readings on known stand-ins

source [file join [file dirname [info script]] lib.tcl]
cd $test::root
set env(OMP_NUM_THREADS) 1

# Run the deck on a stand-in, which holds no kit device
proc stand_in {name} {
    test::bench benches/precharge.sp tests/cases/precharge_$name.spice 0
}

# Settling just past and just inside 10 uV, the larger offset on either node
foreach {name past larger} {
    settle_past_f 1 f
    settle_inside_f 0 f
    settle_past_st 1 st
    settle_inside_st 0 st
    settle_past_above 1 st
} {
    lassign [stand_in $name] code output
    set settle [test::figure $output settle_uv]
    set own [test::figure $output settle_${larger}_uv]
    test::case $name {
        set expected [expr {$past ? 10.3 : 9.7}]
        expr {$code == 0 && [test::near $settle $expected 0.02] && [test::near $own $settle 1e-6]
            && ($past ? $settle > 10.0 : $settle < 10.0) ? 1 : "$settle ($larger reads $own)"}
    }
}

# Leakage: common mode cancels, and the mismatch just past and just inside
# 3.1 pA with either sign
lassign [stand_in leak_common] code output
test::case leak_common {
    set f [test::figure $output leak_f_pa]
    set st [test::figure $output leak_st_pa]
    set mismatch [test::figure $output leak_mismatch_pa]
    expr {$code == 0 && [test::near $f 120 1e-3] && [test::near $st 480 1e-3]
        && [test::near $mismatch 0 1e-3] ? 1 : "$f $st $mismatch"}
}
foreach {name expected} {
    leak_past_pos 3.2
    leak_inside_pos 3.0
    leak_past_neg -3.2
    leak_inside_neg -3.0
} {
    lassign [stand_in $name] code output
    set mismatch [test::figure $output leak_mismatch_pa]
    test::case $name {
        set past [string match *past* $name]
        expr {$code == 0 && [test::near $mismatch $expected 1e-3]
            && ($past ? abs($mismatch) > 3.1 : abs($mismatch) < 3.1) ? 1 : $mismatch}
    }
}

# A garbled netlist: ngspice must fail and no figure may come out
lassign [stand_in garbled] code output
test::case precharge_garbled {
    expr {$code != 0 && [test::figure $output settle_uv] eq ""
        && [test::figure $output leak_mismatch_pa] eq "" ? 1 : "exit $code"}
}

# The schematic at tt: settled, and four identical units on ST
set output [test::simulate benches/precharge.sp build/xschem/hm_precharge.spice]
test::case precharge_schematic_tt {
    set settle [test::figure $output settle_uv]
    set f [test::figure $output leak_f_pa]
    set st [test::figure $output leak_st_pa]
    set mismatch [test::figure $output leak_mismatch_pa]
    expr {[string is double -strict $settle] && $settle < 10 && $f > 0
        && [test::near $st [expr {4 * $f}] 1e-3] && [test::near $mismatch 0 1e-3]
        ? 1 : "settle $settle, leak $f and $st, mismatch $mismatch"}
}

test::done
