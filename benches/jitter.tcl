# Stretcher jitter bench

set here [file dirname [file normalize [info script]]]
source [file join $here .. model stretcher_model.tcl]
source [file join $here noise_sources.tcl]

namespace eval jitter {
    variable table [file join [file dirname [file normalize [info script]]] noise_sources.txt]
    variable frames 51
    variable tf 8.0
    variable design_factor 16.0
    # The design's I_f, which refers a voltage error to the input
    variable i_f 50e-9
    # kT/C enters as a charge pushed onto each node between the PRE fall
    # and the TF rise, drawn once a frame
    variable ktc_start 12.5
    variable ktc_width 1.0
    # The flicker poles' networks work in volts, 1 V for 1 nA, to stay far
    # above ngspice's absolute voltage tolerance
    variable scale 1e9
    variable resistance 1e6
    # The sweep's tolerances. With ngspice's own trtol, T_st came out about
    # 0.2 us short in some frames at the cold corners, as in the sweep, and
    # ss_1v14_m40c read 7.52 ns where trtol 2 reads 4.69 ns.
    variable options "reltol=1e-4 chgtol=1e-16 trtol=2 klu"
    variable step 250n
    # Noise samples change 0.75 us off the whole and half microseconds of
    # the PRE, TF and kT/C edges (3/8 of the 2 us step that comes with the
    # source table), and the kT/C draws inside PRE: a breakpoint of a
    # source a rounding error away from an edge stops ngspice with a time
    # step too small
    variable offset 0.375
    variable ktc_draw 6.0
    variable modes {all none comparator white flicker nosinks}
    variable boltzmann 1.380649e-23
}

proc jitter::usage {} {
    variable modes
    error "usage: tclsh benches/jitter.tcl \[[join $modes |]\] \[-seed N\] \[-ngspice PROGRAM\], with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_TEMP set"
}

# Scale each location's sigmas for a mode: every source, none (the
# numerical floor), the comparator's alone (nosinks keeps kT/C as well),
# no flicker, or flicker alone
proc jitter::weights {mode location} {
    switch -- $mode {
        all {return {1 1}}
        none {return {0 0}}
        comparator - nosinks {return [expr {$location eq "comparator" ? {1 1} : {0 0}}]}
        white {return {1 0}}
        flicker {return {0 1}}
    }
    usage
}

# Name a net of the cell from the bench: a port by its own name, any other
# net through the instance. A net that the netlist lacks would leave a
# source on a floating node of its own, so it is refused.
proc jitter::node {net text ports} {
    set port [lsearch -exact -nocase -inline $ports $net]
    if {$port ne ""} {
        return $port
    }
    if {![regexp -nocase -line "\\s${net}(\\s|\$)" $text]} {
        error "the netlist has no net $net for a noise source"
    }
    return xdut.$net
}

# Refuse a source step whose breakpoints come within 0.1 us of an edge of
# the frame (times in us), or drift against the frames
proc jitter::clear {step edges} {
    variable offset
    set step_us [expr {$step * 1e6}]
    set delay [expr {$offset * $step_us}]
    set count [expr {$frames::period / $step_us}]
    if {abs($count - round($count)) > 1e-9} {
        error "a source step of $step_us us does not divide the frame of $frames::period us"
    }
    foreach edge $edges {
        set phase [expr {fmod($edge - $delay + 100.0 * $step_us, $step_us)}]
        if {min($phase, $step_us - $phase) < 0.1} {
            error "the sources' breakpoints at $delay us past each $step_us us fall within 0.1 us of the edge at $edge us"
        }
    }
}

# Write the noise network: each location's white source and its flicker
# poles, a trrandom source each, so that every mode draws the same numbers.
# Every source is a voltage source, which a transconductance turns into a
# current: ngspice 45 holds a trrandom current source at 0 when it has a
# delay.
proc jitter::network {sources mode step text ports} {
    variable scale
    variable resistance
    variable offset
    set delay [expr {$offset * $step}]
    set lines {}
    dict for {location row} $sources {
        lassign [weights $mode $location] white flicker
        set net [node [dict get $row net] $text $ports]
        lappend lines "* $location"
        set sigma [expr {$white * [dict get $row sigma_white] * $scale}]
        lappend lines [format "V%s_white %s_white 0 dc 0 trrandom(2 %g %g %.6g 0)" $location $location $step $delay $sigma]
        lappend lines [format "G%s_white %s VSS %s_white 0 %g" $location $net $location [expr {1.0 / $scale}]]
        foreach pole $noise::poles column {sigma_100hz sigma_1khz sigma_10khz sigma_100khz} {
            set name ${location}_$pole
            set sigma [expr {$flicker * [dict get $row $column] * $scale}]
            set capacitance [expr {1.0 / (2.0 * acos(-1.0) * $pole * $resistance)}]
            lappend lines [format "V%s %s_in 0 dc 0 trrandom(2 %g %g %.6g 0)" $name $name $step $delay $sigma]
            lappend lines [format "R%s %s_in %s %g" $name $name $name $resistance]
            lappend lines [format "C%s %s 0 %.6g" $name $name $capacitance]
            lappend lines [format "G%s %s VSS %s 0 %g" $name $net $name [expr {1.0 / $scale}]]
        }
    }
    return $lines
}

# Write kT/C of both nodes as charges drawn once a frame
proc jitter::ktc {mode c_f c_st temperature} {
    variable boltzmann
    variable ktc_draw
    variable ktc_start
    variable ktc_width
    set on [expr {$mode in {all white nosinks} ? 1.0 : 0.0}]
    set lines [list "* kT/C, a charge on each node once a frame" \
        [format "Vktc_gate ktc_gate 0 PULSE(0 1 %gu 10n 10n %gu %gu)" $ktc_start $ktc_width $frames::period]]
    foreach node {vf vst} capacitance [list $c_f $c_st] {
        set charge [expr {$on * sqrt($boltzmann * ($temperature + 273.15) * $capacitance)}]
        set current [expr {$charge / (($ktc_width + 0.01) * 1e-6)}]
        lappend lines [format "Vktc_%s ktc_%s 0 dc 0 trrandom(2 %gu %gu 1 0)" $node $node $frames::period $ktc_draw]
        lappend lines [format "Bktc_%s xdut.%s VSS I = %.6g * v(ktc_%s) * v(ktc_gate)" $node $node $current $node]
    }
    return $lines
}

# Integrate a density of white + flicker / f through a window of T seconds,
# from 100 Hz up, and give the charge variance in A^2 s^2. With a pole in
# Hz the density falls past it, as the diode's through the mirror's gate.
proc jitter::window {white flicker window {pole 0}} {
    set variance [expr {$pole > 0 ? 0.0 : $white * $window / 2.0}]
    set white [expr {$pole > 0 ? $white : 0.0}]
    set points 2000
    set low [expr {log(100.0)}]
    set high [expr {log(1e8)}]
    set sum 0.0
    set before ""
    for {set index 0} {$index <= $points} {incr index} {
        set frequency [expr {exp($low + ($high - $low) * $index / $points)}]
        set x [expr {acos(-1.0) * $frequency * $window}]
        set value [expr {($white + $flicker / $frequency) * pow(sin($x) / (acos(-1.0) * $frequency), 2)}]
        if {$pole > 0} {
            set value [expr {$value / (1.0 + ($frequency / $pole) ** 2)}]
        }
        if {$before ne ""} {
            set sum [expr {$sum + 0.5 * ($value + $before) * ($frequency - $previous)}]
        }
        set before $value
        set previous $frequency
    }
    expr {$variance + $sum}
}

# Hand calculation of the jitter from the densities: kT/C, each sink over
# its window with the diode's noise through the gate's pole (16 times in
# power on I_f, and taken as unrelated in the two windows), and the
# comparator over 1 / (2 delay)
proc jitter::hand {sources c_f c_st temperature} {
    variable boltzmann
    variable i_f
    variable tf
    variable design_factor
    set kelvin [expr {$temperature + 273.15}]
    set ktc [expr {$boltzmann * $kelvin * (1.0 / $c_f + 1.0 / $c_st)}]

    # Each sink over its window, white and flicker apart
    set parts {}
    foreach location {f st} capacitance [list $c_f $c_st] window [list $tf [expr {$design_factor * $tf}]] {
        set row [dict get $sources $location]
        set white [expr {[window [dict get $row white] 0.0 [expr {$window * 1e-6}]] / ($capacitance * $capacitance)}]
        set flicker [expr {[window 0.0 [dict get $row flicker] [expr {$window * 1e-6}]] / ($capacitance * $capacitance)}]
        dict set parts $location [list $white $flicker]
    }

    # The diode through both sinks
    set row [dict get $sources diode]
    set pole [expr {1e3 * [dict get $row pole_khz]}]
    if {$pole <= 0.0} {
        error "the diode's source has no gate pole"
    }
    set parts_diode {}
    foreach kind {white flicker} {
        set density [expr {$kind eq "white" ? [list [dict get $row white] 0.0] : [list 0.0 [dict get $row flicker]]}]
        lappend parts_diode [expr {16.0 * [window {*}$density [expr {$tf * 1e-6}] $pole] / ($c_f * $c_f)
            + [window {*}$density [expr {$design_factor * $tf * 1e-6}] $pole] / ($c_st * $c_st)}]
    }
    dict set parts diode $parts_diode

    # The comparator over its decision bandwidth
    set row [dict get $sources comparator]
    set bandwidth [expr {1.0 / (2.0 * [dict get $row delay_us] * 1e-6)}]
    dict set parts comparator [list [expr {[dict get $row white] * $bandwidth}] \
        [expr {[dict get $row flicker] * log($bandwidth / 100.0)}]]

    set white $ktc
    set flicker 0.0
    dict for {location part} $parts {
        set white [expr {$white + [lindex $part 0]}]
        set flicker [expr {$flicker + [lindex $part 1]}]
    }
    set slope [expr {$i_f / $c_f}]
    set millivolts {{parts location} {expr {1e3 * sqrt([tcl::mathop::+ {*}[dict get $parts $location]])}}}
    list \
        hand_ktc_mv [format %.5f [expr {1e3 * sqrt($ktc)}]] \
        hand_f_mv [format %.5f [apply $millivolts $parts f]] \
        hand_st_mv [format %.5f [apply $millivolts $parts st]] \
        hand_diode_mv [format %.5f [apply $millivolts $parts diode]] \
        hand_comparator_mv [format %.5f [apply $millivolts $parts comparator]] \
        hand_bandwidth_khz [format %.2f [expr {$bandwidth / 1e3}]] \
        hand_comparator_ns [format %.4f [expr {1e6 * [apply $millivolts $parts comparator] / $slope}]] \
        hand_white_ns [format %.4f [expr {1e9 * sqrt($white) / $slope}]] \
        hand_ns [format %.4f [expr {1e9 * sqrt($white + $flicker) / $slope}]]
}

# Read the frames and give {jitter_ns mean_us count}: the rms of T_st over
# the frames after the first, referred to the input
proc jitter::measure {data count} {
    variable tf
    variable design_factor
    frames::read_log $data
    set schedule [lrepeat $count $tf]
    set results [lindex [frames::measure $schedule] 0]
    set values {}
    set frame 0
    foreach result $results {
        set pulses [dict get $result pulses]
        if {$pulses != 1} {
            error "frame $frame has $pulses TST pulses, not one"
        }
        if {$frame > 0} {
            lappend values [dict get $result tst]
        }
        incr frame
    }
    set count [llength $values]
    if {$count < 2} {
        error "the jitter needs two or more frames after the first, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set rms [expr {sqrt($sum / ($count - 1))}]
    list [expr {1e3 * $rms / $design_factor}] $mean $count
}

proc jitter::main {argv} {
    variable table
    variable frames
    variable tf
    variable step
    variable modes
    variable options
    set mode all
    set seed ""
    while {[llength $argv]} {
        set argv [lassign $argv option]
        if {$option in $modes} {
            set mode $option
        } elseif {$option eq "-ngspice" && [llength $argv]} {
            set argv [lassign $argv model::ngspice]
        } elseif {$option eq "-seed" && [llength $argv]} {
            set argv [lassign $argv seed]
            if {![string is digit -strict $seed] || $seed == 0} {
                error "the seed '$seed' is not a positive whole number"
            }
        } else {
            usage
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set corner $::env(SIGNOFF_CORNER)
    set temperature [noise::number $::env(SIGNOFF_TEMP)]
    if {$temperature eq ""} {
        error "SIGNOFF_TEMP '$::env(SIGNOFF_TEMP)' is not a temperature"
    }
    if {![file isdirectory $folder]} {
        error "SIGNOFF_DIR $folder is not a folder"
    }

    # Read the sources and both nodes' capacitance
    lassign [noise::sources $table $corner] source_step sources
    lassign [model::header $header] parameters parameter_file
    lassign [model::mim_terms $parameters $parameter_file] area edge
    lassign [model::netlist $netlist $area $edge] text ports c_f c_st
    puts [format "sources of %s from %s, step %g s, mode %s; C_f %.2f fF, C_st %.2f fF" \
        $corner $table $source_step $mode [expr {$c_f * 1e15}] [expr {$c_st * 1e15}]]
    flush stdout

    # Keep the sources' breakpoints off the edges of PRE, TF and kT/C
    variable ktc_start
    variable ktc_width
    variable ktc_draw
    set tf_start 14.0
    clear $source_step [list 0 0.01 12 12.01 $tf_start [expr {$tf_start + 0.01}] \
        [expr {$tf_start + $tf}] [expr {$tf_start + $tf + 0.01}] $ktc_draw \
        $ktc_start [expr {$ktc_start + 0.01}] [expr {$ktc_start + $ktc_width + 0.01}] \
        [expr {$ktc_start + $ktc_width + 0.02}]]

    # Write the deck: frames at T_f = 8 us with the sources inside the block
    set data [file join $folder frames.dat]
    file delete $data
    set stop [expr {$frames * $frames::period}]
    set deck [file join $folder jitter.sp]
    model::write $deck [join [list \
        "* Stretcher jitter, $mode sources" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        [model::instance $ports {}] \
        "Vdd VDD 0 {vdd}" \
        "Vss VSS 0 0" \
        "Ibias 0 IBIAS $model::bias" \
        "Vpre PRE 0 PULSE(0 {vdd} 0 10n 10n 12u [format %gu $frames::period])" \
        "Vtf TF 0 PULSE(0 {vdd} 14u 10n 10n [format %gu [expr {$tf - 0.01}]] [format %gu $frames::period])" \
        {*}[network $sources $mode $source_step $text $ports] \
        {*}[ktc $mode $c_f $c_st $temperature] \
        ".options $options" \
        {*}[model::frames_control $stop $step $data [expr {$seed eq "" ? {} : [list "setseed $seed"]}]] \
        ".end"] \n]
    model::simulate $deck
    if {![file exists $data]} {
        error "ngspice wrote no [file tail $data]"
    }
    lassign [measure $data $frames] jitter_ns mean count

    # Print only once every figure is known, so a failure prints none
    puts "frames = $count"
    puts "tst_mean_us = [format %.4f $mean]"
    foreach {name value} [hand $sources $c_f $c_st $temperature] {
        puts "$name = $value"
    }
    puts "jitter_ns = [format %.4f $jitter_ns]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {jitter::main $argv} message]} {
        puts stderr "jitter.tcl: $message"
        exit 1
    }
}
