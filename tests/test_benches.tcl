# Bench readings on known mirrors

source [file join [file dirname [info script]] lib.tcl]
cd $test::root
set env(OMP_NUM_THREADS) 1

# Mirror bench: known ratios, and outputs swapped
foreach {variant low high} {
    ratio4 3.999 4.001
    ratio5 4.99 5.01
    ratio3 2.99 3.01
    swapped 0.249 0.251
    ratio4p05 4.04 4.07
    ratio4p03 4.01 4.04
} {
    set output [test::simulate benches/mirror.sp tests/cases/mirror_$variant.spice]
    set ratios [test::values $output ratio]
    test::case mirror_bench_$variant {
        set ok [expr {[llength $ratios] == 3}]
        foreach value $ratios {
            if {!([string is double -strict $value] && $value > $low && $value < $high)} {set ok 0}
        }
        if {$ok} {list 1} else {list $ratios}
    }
}

# Overrange bench: no error with an ideal gate buffer, hundreds of ns on the
# schematic of the mirror, whose large gate recovers slowly
set output [test::bench benches/overrange_mirror.sp tests/cases/mirror_buffered.spice]
set error [test::figure $output tst_error_ns]
test::case overrange_bench_buffered {expr {[string is double -strict $error] && $error < 20 ? 1 : $error}}
set output [test::bench benches/overrange_mirror.sp build/xschem/hm_mirror.spice]
set error [test::figure $output tst_error_ns]
test::case overrange_bench_plain {expr {[string is double -strict $error] && $error > 250 ? 1 : $error}}

test::done
