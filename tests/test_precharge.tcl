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

# Hand figure of the conversion bench's shift, in %, for constant leakage
# of leak_f into F and leak_st into ST from the end of PRE at 12 us: V_f
# starts the hold 10 us of leakage above VDD - 0.4 V, V_st 10 us above
# VDD, and then V_f rises while V_st falls at (I_st - leak_st) / C_st
proc hand_shift {leak_f leak_st} {
    set rise_f [expr {$leak_f / 1e-12}]
    set rise_st [expr {$leak_st / 4e-12}]
    set slope [expr {12.5e-9 / 4e-12}]
    set gap [expr {0.4 + 10e-6 * ($rise_st - $rise_f)}]
    set tst [expr {$gap / ($slope - $rise_st + $rise_f)}]
    expr {100.0 * ($tst / (0.4 / $slope) - 1.0)}
}

# Hand figure of the charge bench: constant leakage from 14 to 150 us
proc hand_charge {leak_f leak_st} {
    expr {100.0 * 136e-6 * ($leak_st / 4.0 - $leak_f) / (50e-9 * 8e-6)}
}

# Leakage in a conversion: a common part per pF cancels, and leakage into F
# alone or ST alone moves T_st just past or just inside 1% either way
foreach {name leak_f leak_st} {
    leak_common 30e-12 120e-12
    leak_past_f 30.2e-12 0
    leak_inside_f 28.3e-12 0
    leak_past_st 0 118.5e-12
    leak_inside_st 0 111.2e-12
} {
    lassign [test::bench benches/precharge_conversion.sp tests/cases/precharge_$name.spice 0] \
        code output
    set shift [test::figure $output shift_pct]
    set hand [hand_shift $leak_f $leak_st]
    test::case conversion_$name {
        set past [string match *past* $name]
        expr {$code == 0 && [test::near $shift $hand 0.003]
            && ($past ? abs($shift) > 1.0 : abs($shift) < 1.0) ? 1 : "$shift against $hand by hand"}
    }
    lassign [test::bench benches/precharge_charge.sp tests/cases/precharge_$name.spice 0] \
        code output
    set shift [test::figure $output shift_pct]
    set hand [hand_charge $leak_f $leak_st]
    test::case charge_$name {
        expr {$code == 0 && [test::near $shift $hand 0.002] ? 1 : "$shift against $hand by hand"}
    }
}

# The hand figures' own senses: leakage into F shortens T_st
test::case hand_senses {
    expr {[hand_shift 30e-12 0] < 0 && [hand_shift 0 120e-12] > 0
        && abs([hand_shift 30e-12 120e-12]) < 1e-9 && [hand_charge 30e-12 0] < 0 ? 1 : 0}
}

# A garbled netlist: ngspice must fail and no figure may come out
lassign [stand_in garbled] code output
test::case precharge_garbled {
    expr {$code != 0 && [test::figure $output settle_uv] eq "" ? 1 : "exit $code"}
}
# V_st that never falls through V_f gives no T_st and no figure
lassign [test::bench benches/precharge_conversion.sp tests/cases/precharge_leak_stuck.spice 0] \
    code output
test::case conversion_stuck {
    expr {[test::figure $output shift_pct] eq "" && [test::figure $output tst_us] eq ""
        ? 1 : [test::figure $output shift_pct]}
}
foreach deck {precharge_conversion precharge_charge} {
    lassign [test::bench benches/$deck.sp tests/cases/precharge_garbled.spice 0] code output
    test::case ${deck}_garbled {
        expr {$code != 0 && [test::figure $output shift_pct] eq "" ? 1 : "exit $code"}
    }
}

# The schematic at tt: settled, and hardly any leakage at 27 C
set output [test::simulate benches/precharge.sp build/xschem/hm_precharge.spice]
test::case precharge_schematic_tt {
    set settle [test::figure $output settle_uv]
    expr {[string is double -strict $settle] && $settle < 10 ? 1 : "settle $settle"}
}
set output [test::simulate benches/precharge_conversion.sp build/xschem/hm_precharge.spice]
test::case conversion_schematic_tt {
    set shift [test::figure $output shift_pct]
    set kick [test::figure $output kick_f_mv]
    expr {[test::near $shift 0 0.05] && [test::near $kick 0 2] ? 1 : "shift $shift, kick $kick mV"}
}

# The two readings of the leakage's share on the extracted cell at the
# corner where the kit's pfet leaks most: a conversion against the charge
# on ideal trajectories. They differ by the injection's remainder and the
# nodes' own movement, a few percent of the share; a factor of 2 or a
# swapped sense fails.
set readings {}
foreach bench {precharge_conversion precharge_charge} {
    set folder [file join $test::root build tests signoff_$bench]
    file delete -force $folder
    lassign [test::run signoff sim signoff/stretcher.toml $bench --corner fs_1v26_85c \
        --samples 0 --out $folder] code output
    lappend readings [test::figure [regsub -all {, } $output "\n"] shift_pct]
}
test::case conversion_against_charge_fs {
    lassign $readings conversion charge
    expr {[string is double -strict $conversion] && [string is double -strict $charge]
        && $conversion < 0 && $charge < 0
        && abs($conversion - $charge) <= 0.15 * abs($charge) ? 1 : "$conversion against $charge"}
}

test::done
