# Stretcher sizing tests

source [file join [file dirname [info script]] lib.tcl]

set script [file join $test::root sizing stretcher.tcl]
set cases [file join $test::root tests cases]
set fast {-no_sim -gm_id 16.27}

proc sizing {args} {
    global script
    test::run tclsh $script {*}$args
}

# Pass when the script stops with exit 1 and a message containing the text
proc refused {result text} {
    lassign $result code output
    expr {$code == 1 && [string match "*sizing: *$text*" $output]}
}

# Run the defaults once, with ngspice, in a temporary folder of our own
close [file tempfile scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_sizing]]
file delete $scratch
file mkdir $scratch
set saved_tmpdir [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : ""}]
set env(TMPDIR) $scratch
puts "running ngspice at the defaults"
flush stdout
lassign [sizing] code defaults
set left [glob -nocomplain -directory $scratch *]
file delete -force $scratch
if {$saved_tmpdir eq ""} {unset env(TMPDIR)} else {set env(TMPDIR) $saved_tmpdir}
puts $defaults

test::case defaults_pass {
    expr {$code == 0}
}

test::case defaults_factor_16 {
    test::near [test::figure $defaults factor] 16.0 1e-6
}

test::case defaults_swing_0v4 {
    expr {[test::near [test::figure $defaults tf_max_us] 8.0 1e-6]
        && [test::near [test::figure $defaults swing_v] 0.4 1e-6]}
}

test::case run_folder_removed {
    expr {[llength $left] == 0 ? 1 : $left}
}

# Hand values from the tt corner: Ca = 2.00 fF/um2, dw = 0.15 um,
# so s = sqrt(1000 / 2.00) - 0.15 = 22.36068 - 0.15 = 22.21068 um
test::case mim_side_by_hand {
    expr {[test::near [test::figure $defaults mim_ca_ff_um2] 2.00 1e-6]
        && [test::near [test::figure $defaults mim_dw_um] 0.15 1e-6]
        && [test::near [test::figure $defaults mim_side_um] 22.21068 1e-3]}
}

test::case mirror_gm_id_range {
    set gm_id [test::figure $defaults gm_id]
    expr {[string is double -strict $gm_id] && $gm_id > 10 && $gm_id < 30}
}

# Hand formula: gm/Id * 5.456 mV um / sqrt(2 um * 20 um * 7) * sqrt(1 + 1/4)
test::case mirror_ratio_sigma_by_hand {
    set gm_id [test::figure $defaults gm_id]
    set hand [expr {$gm_id * 5.456e-3 / sqrt(2.0 * 20 * 7) * sqrt(1.25) * 100}]
    expr {[test::near [test::figure $defaults ratio_sigma_pct] $hand 1e-4]
        && [test::near [test::figure $defaults unit_area_um2] 280 1e-6]}
}

test::case mirror_least_area_by_hand {
    set gm_id [test::figure $defaults gm_id]
    set hand [expr {($gm_id * 5.456e-3 * sqrt(1.25) / 0.007) ** 2}]
    test::near [test::figure $defaults unit_area_min_um2] $hand [expr {1e-4 * $hand}]
}

# Factor limits, moved by I_st alone
foreach {name factor verdict} {
    factor_16.49_fails 16.49 fail
    factor_15.51_fails 15.51 fail
    factor_16.47_passes 16.47 pass
    factor_15.53_passes 15.53 pass
} {
    set ist [format %.10gn [expr {200.0 / $factor}]]
    test::case $name {
        set result [sizing -ist $ist {*}$fast]
        set printed [test::figure [lindex $result 1] factor]
        if {$verdict eq "fail"} {
            expr {[refused $result factor] && [test::near $printed $factor 1e-4]}
        } else {
            expr {[lindex $result 0] == 0 && [test::near $printed $factor 1e-4]}
        }
    }
}

# I_f alone raised: the factor stays in range and the swing does not
test::case swing_past_0v4_fails {
    set result [sizing -if 50.01n {*}$fast]
    set factor [test::figure [lindex $result 1] factor]
    expr {[refused $result swing] && $factor > 15.52 && $factor < 16.48}
}

test::case swing_by_longer_residue_fails {
    refused [sizing -fclk 62.4k {*}$fast] swing
}

test::case suffixes_and_plain_numbers_agree {
    set result [sizing -if 5e-8 -ist 12.5N -cf 0.001n -cst 4000f -fclk 62500 {*}$fast]
    expr {[lindex $result 0] == 0 && [test::near [test::figure [lindex $result 1] factor] 16.0 1e-6]}
}

# Bad input
foreach {name arguments text} {
    missing_value_at_end        {-no_sim -gm_id 16.27 -if}  {-if needs a value}
    missing_value_before_option {-if -ist 12.5n -no_sim -gm_id 16.27} {-if needs a value}
    zero_cf                     {-cf 0}          {-cf must be a positive number, got '0'}
    negative_ist                {-ist -12.5n}    {-ist must be a positive number, got '-12.5n'}
    nonnumeric_if               {-if abc}        {-if must be a positive number, got 'abc'}
    nonnumeric_suffix           {-cst 4pF}       {-cst must be a positive number, got '4pF'}
    zero_series                 {-series 0}      {-series must be a whole number}
    fractional_series           {-series 2.5}    {-series must be a whole number}
    unknown_option              {-bogus 1}       {unknown option '-bogus'}
    stray_word                  {bogus}          {unknown option 'bogus'}
} {
    test::case $name {
        if {[lsearch -exact $arguments -no_sim] >= 0} {
            refused [sizing {*}$arguments] $text
        } else {
            refused [sizing {*}$arguments {*}$fast] $text
        }
    }
}

test::case no_sim_needs_gm_id {
    refused [sizing -no_sim] {-no_sim needs -gm_id}
}

test::case unit_l_above_model_fails {
    refused [sizing -unit_l 25 {*}$fast] {-unit_l 25 um is outside}
}

test::case missing_kit_fails {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $cases nokit]
    set result [sizing {*}$fast]
    set env(PDK_ROOT) $saved
    refused $result {no kit models}
}

# Mirror unit too small for the 0.7% target
test::case series_2_fails_target {
    set result [sizing -series 2 {*}$fast]
    expr {[refused $result {above 0.7%}]
        && [test::figure [lindex $result 1] ratio_sigma_pct] > 0.7}
}

# Broken simulators, kept in tests/cases
test::case garbled_ngspice_fails {
    set fake [file join $cases ngspice_garbled]
    set result [sizing -ngspice $fake]
    expr {[refused $result {cannot read v(gb)}] && [test::figure [lindex $result 1] gm_id] eq ""}
}

test::case failing_ngspice_fails {
    set fake [file join $cases ngspice_failing]
    refused [sizing -ngspice $fake] {ngspice failed: Error: could not find a valid modelname}
}

test::done
