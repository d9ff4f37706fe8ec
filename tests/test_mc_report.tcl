# Monte Carlo report on known samples

source [file join [file dirname [info script]] lib.tcl]
cd $test::root

set scratch [file join $test::root build tests mc]
file delete -force $scratch

# Write one run folder: a post.log per sample, each given as its text
proc runs {name texts} {
    set folder [file join $::scratch $name]
    set sample 0
    foreach text $texts {
        incr sample
        file mkdir $folder/tt_sample_$sample
        set handle [open $folder/tt_sample_$sample/post.log w]
        puts $handle $text
        close $handle
    }
    return $folder
}

# Write a run folder of factors, each printed as the sweep prints it
proc factors {name values} {
    runs $name [lmap value $values {
        format "frame 9: tf_us 8.0000 tst_us 140.0 pulses 1 fall_us 160.0\nfactor = %s\ninl_ns = 1.0" $value
    }]
}

# Report on a folder of count samples
proc report {folder count} {
    puts "reporting [file tail $folder], $count samples"
    flush stdout
    test::run tclsh benches/mc_report.tcl $folder $count $folder/report.md $folder/histogram.dat
}

proc agree {result checks} {
    set wrong [test::misfits $result $checks]
    expr {[llength $wrong] ? $wrong : 1}
}

proc refused {result pattern} {
    lassign $result code output
    expr {$code != 0 && [regexp -- $pattern $output] && ![regexp -line {^mean =} $output]
        ? 1 : "exit $code: $output"}
}

# Five factors about 16: sigma is sqrt(0.1 / 4) = 0.158114, so sigma/mean
# is 0.98821%. Chi-square with 4 degrees of freedom has 0.484419 at 2.5% and
# 11.1433 at 97.5%, so the interval is 0.592071% to 2.83968%.
set hand {mean 16.0 1e-9 spread_pct 0.988212 1e-5 spread_low_pct 0.592071 2e-5
    spread_high_pct 2.83968 5e-5 outside 0 0}
test::case mc_hand [list agree [report [factors hand {16.0 16.1 15.9 16.2 15.8}] 5] $hand]

# The same factors in the other order, least and greatest first
test::case mc_reversed {
    set folder [factors reversed {15.8 16.2 15.9 16.1 16.0}]
    set result [report $folder 5]
    set handle [open $folder/report.md]
    set text [read $handle]
    close $handle
    expr {[agree $result $::hand] == 1 && [string match "*| least and greatest factor | 15.8000 and 16.2000 |*" $text]
        ? 1 : $result}
}

# The specification's band: 15.51 is just outside it, 15.52 and 16.48 just inside
test::case mc_band_past {
    agree [report [factors band_past {16.0 15.51 16.1 16.2 16.49}] 5] {outside 2 0}
}
test::case mc_band_inside {
    agree [report [factors band_inside {16.0 15.52 16.1 16.2 16.48}] 5] {outside 0 0}
}

# The interval's upper end against the factor_spread limit of 1.333%: with
# factors 16 + a times 0, 1, -1, 2, -2, it is a times 0.283968%
proc limit_case {name step} {
    set folder [factors $name [lmap k {0 1 -1 2 -2} {expr {16.0 + $k * $step}}]]
    set result [report $folder 5]
    set handle [open $folder/report.md]
    set text [read $handle]
    close $handle
    regexp {interval is (not below|below) the limit} $text -> verdict
    list [lindex $result 0] [expr {[info exists verdict] ? $verdict : ""}]
}
test::case mc_limit_past {expr {[limit_case limit_past 0.0470] eq {0 {not below}}}}
test::case mc_limit_inside {expr {[limit_case limit_inside 0.0469] eq {0 below}}}

# The histogram's bins hold every sample, the greatest in the last bin
test::case mc_histogram {
    set folder [factors histogram {16.0 16.1 15.9 16.2 15.8}]
    lassign [report $folder 5] code
    set handle [open $folder/histogram.dat]
    set lines [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    set counts [lmap line $lines {lindex $line 2}]
    expr {$code == 0 && [llength $lines] == 20 && [tcl::mathop::+ {*}$counts] == 5
        && [lindex $counts end] == 1 && [lindex $counts 0] == 1 ? 1 : $counts}
}

# Missing and garbled samples fail
test::case mc_missing_sample {
    set folder [factors missing {16.0 16.1 15.9 16.2}]
    file delete -force $folder/tt_sample_3
    refused [report $folder 4] {tt_sample_3/post.log}
}
test::case mc_no_factor {
    set folder [runs no_factor [list "factor = 16.0" "factor = 16.1" "frames.tcl: the log holds no header" "factor = 16.2"]]
    refused [report $folder 4] {prints no factor}
}
test::case mc_garbled_factor {
    set folder [factors garbled {16.0 16.1 16.0x 16.2}]
    refused [report $folder 4] {is not a positive number}
}
test::case mc_nan_factor {
    set folder [factors nan {16.0 16.1 nan 16.2}]
    refused [report $folder 4] {is not a positive number}
}
test::case mc_more_samples {
    set folder [factors more {16.0 16.1 15.9 16.2 15.8}]
    refused [report $folder 4] {more than 4 samples}
}
test::case mc_equal_samples {
    set folder [factors equal {16.0 16.0 16.0}]
    refused [report $folder 3] {no histogram}
}
test::case mc_bad_count {
    set folder [factors count {16.0 16.1 15.9}]
    refused [report $folder 2] {at least 3}
}
test::case mc_no_folder {
    refused [report [file join $scratch none] 3] {cannot read}
}

test::done
