# Jitter bench noise source tests

# The logs under tests/cases/noise hold the figure lines of the tt runs of
# make noise-sources on 1e7b2cf's stretcher. In doubled and past the
# comparator's densities are scaled by 2 and 2.02, garbled breaks one
# number, and twice prints one of the diode's densities twice.

source [file join [file dirname [info script]] lib.tcl]
source [file join $test::root benches noise_sources.tcl]
cd $test::root

set cases tests/cases/noise
set folder [file join $test::root build tests noise_sources]
file delete -force $folder
file mkdir $folder

# Tell whether a is within a relative tolerance of b
proc close_to {a b tolerance} {
    expr {[string is double -strict $a] && abs($a - $b) <= $tolerance * abs($b)}
}

# Write the table of some corners, return {exit-code output}
proc table {name args} {
    global cases folder
    puts "writing the sources of $args ($name)"
    flush stdout
    test::run tclsh benches/noise_sources.tcl $cases/comparator $cases/comparator_noise \
        $cases/mirror_noise 1e-6 [file join $folder $name.txt] {*}$args
}

# A refused table: non-zero exit and a message
proc refused {result} {
    lassign $result code output
    expr {$code != 0 && [string match *noise_sources.tcl:* $output] ? 1 : $result}
}

# Ratio of one column between two corners of a written table
proc ratio {name location column first second} {
    global folder
    set path [file join $folder $name.txt]
    set a [dict get [lindex [noise::sources $path $first] 1] $location $column]
    set b [dict get [lindex [noise::sources $path $second] 1] $location $column]
    expr {$b / $a}
}

# Fit
test::case fit_exact {
    lassign [noise::fit {100 1000 10000 100000} {8.4e-26 1.2e-26 4.8e-27 4.08e-27}] white flicker
    expr {[close_to $white 4e-27 1e-9] && [close_to $flicker 8e-24 1e-9]}
}
test::case fit_white_only {
    # Densities that rise with frequency fit with no flicker part, at
    # sum(1/S) / sum(1/S^2) = (1 + 1 + 1 + 0.5) / (1 + 1 + 1 + 0.25)
    lassign [noise::fit {100 1000 10000 100000} {1 1 1 2}] white flicker
    expr {$flicker == 0.0 && [close_to $white [expr {3.5 / 3.25}] 1e-12]}
}
test::case fit_flicker_only {
    # Densities that fall faster than 1/f leave no white part
    lassign [noise::fit {100 1000 10000 100000} {1 0.01 0.0001 0.000001}] white flicker
    expr {$white == 0.0 && $flicker > 0.0}
}
test::case fit_refuses_zero {
    expr {[catch {noise::fit {100 1000} {1 0}}] == 1}
}
test::case fit_refuses_one_point {
    expr {[catch {noise::fit {100} {1}}] == 1}
}

# Sigma of a white source: sqrt(S / (2 ts)), 1e-10 A for 2e-26 A^2/Hz at 1 us
test::case sigma_hand {
    close_to [noise::sigma 2e-26 1e-6] 1e-10 1e-12
}
test::case sigma_four_times_density_doubles {
    close_to [expr {[noise::sigma 8e-26 1e-6] / [noise::sigma 2e-26 1e-6]}] 2.0 1e-12
}
test::case sigma_half_step_grows_by_root_two {
    close_to [expr {[noise::sigma 2e-26 0.5e-6] / [noise::sigma 2e-26 1e-6]}] [expr {sqrt(2.0)}] 1e-12
}
test::case sigma_refuses_negative {
    expr {[catch {noise::sigma -1e-26 1e-6}] == 1}
}

# Flicker poles: their sum stays within 12% of flicker / f between the
# first and the last pole (11% at 282 Hz on a fine grid)
proc pole_sum {flicker frequency} {
    set sum 0.0
    foreach pole $noise::poles density [noise::pole_densities $flicker] {
        set sum [expr {$sum + $density / (1.0 + ($frequency / double($pole)) ** 2)}]
    }
    return $sum
}
test::case poles_follow_flicker {
    set worst 0.0
    foreach frequency {100 150 282 500 1000 3162 5000 20000 50000 100000} {
        set error [expr {abs([pole_sum 1e-20 $frequency] * $frequency / 1e-20 - 1.0)}]
        set worst [expr {max($worst, $error)}]
    }
    expr {$worst < 0.12 ? 1 : $worst}
}
test::case poles_weight_hand {
    # One pole a decade: 2 ln 10 / pi = 1.46587 times flicker / pole
    close_to [lindex [noise::pole_densities 1.0] 0] [expr {1.46587 / 100.0}] 1e-5
}

# The table from the noise logs
test::case table_writes {
    lassign [table good tt doubled past] code output
    expr {$code == 0 && [string match "*wrote 12 sources*" $output] ? 1 : $output}
}
test::case table_comparator_hand {
    # 219.52 nV at 10 kHz and 1.43094 uS give about 3.14e-13 A; sqrt(S / 2 us)
    # of the fitted floor, 4.7043e-14 V^2/Hz, is 2.1946e-10 A
    set row [dict get [lindex [noise::sources [file join $folder good.txt] tt] 1] comparator]
    expr {[close_to [dict get $row sigma_white] 2.1946e-10 1e-3]
        && [close_to [dict get $row gain] 1.43094e-6 1e-4]
        && [close_to [dict get $row delay_us] [expr {(5.10178 + 5.03905 + 5.03233) / 3}] 1e-5]}
}
test::case table_gate_pole {
    set rows [lindex [noise::sources [file join $folder good.txt] tt] 1]
    expr {[dict get $rows diode pole_khz] == 3.929 && [dict get $rows st pole_khz] == 0}
}
test::case table_density_doubled_doubles_source {
    close_to [ratio good comparator sigma_white tt doubled] 2.0 1e-4
}
test::case table_density_past_double {
    close_to [ratio good comparator sigma_white tt past] 2.02 1e-4
}
test::case table_sink_hand {
    # The I_st sink's own noise: 50.5, 45.9, 47.7 and 61.5 fA at the four points
    set row [dict get [lindex [noise::sources [file join $folder good.txt] tt] 1] st]
    set white [dict get $row white]
    expr {$white > 45e-15 ** 2 && $white < 62e-15 ** 2
        && [close_to [dict get $row sigma_white] [expr {sqrt($white / 2e-6)}] 1e-4]}
}
test::case table_refuses_missing_corner {
    refused [table missing tt nocorner]
}
test::case table_refuses_garbled_log {
    refused [table garbled garbled]
}
test::case table_refuses_twice_printed {
    refused [table twice twice]
}
test::case table_refuses_bad_step {
    refused [test::run tclsh benches/noise_sources.tcl $cases/comparator $cases/comparator_noise \
        $cases/mirror_noise 0 [file join $folder step.txt] tt]
}

# Reading the table
test::case sources_refuse_missing_corner {
    expr {[catch {noise::sources [file join $folder good.txt] ss_1v14_85c} message] == 1
        && [string match "*no comparator source at ss_1v14_85c*" $message]}
}
test::case sources_refuse_garbled_line {
    set path [file join $folder garbled_table.txt]
    set handle [open [file join $folder good.txt]]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub -line {^(tt st sinkst) \S+} $text {\1 4.2e-27x}]
    close $handle
    expr {[catch {noise::sources $path tt}] == 1}
}
test::case sources_refuse_missing_table {
    expr {[catch {noise::sources [file join $folder none.txt] tt}] == 1}
}

test::done
