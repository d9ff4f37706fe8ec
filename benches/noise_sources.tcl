# Jitter bench noise sources

namespace eval noise {
    # Frequencies of the densities that the noise benches print, in Hz
    variable points {100 1000 10000 100000}
    variable suffixes {100hz 1khz 10khz 100khz}
    # Flicker poles, one a decade from the span of 50 frames up to where the
    # white floor of every density dominates
    variable poles {100 1000 10000 100000}
    # Locations of the sources: the net in the stretcher that each enters,
    # and the names of its densities in the noise logs
    variable locations {
        comparator xcmp_xb vn_%s_nv
        diode IBIAS diode_%s_fa
        st sinkst ist_own_%s_fa
        f sinkf if_own_%s_fa
    }
    variable columns {corner location net white flicker gain delay_us pole_khz sigma_white sigma_100hz sigma_1khz sigma_10khz sigma_100khz}
}

proc noise::usage {} {
    error "usage: tclsh benches/noise_sources.tcl COMPARATOR_RUNS NOISE_RUNS MIRROR_RUNS TS OUTPUT CORNER ..."
}

# Accept a plain decimal number only: no nan, inf or hexadecimal
proc noise::number {field} {
    if {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
        return [expr {double($field)}]
    }
    return ""
}

# Read the named figures of a run log, each printed exactly count times,
# and give the mean of each
proc noise::figures {path names {count 1}} {
    if {![file readable $path]} {
        error "no noise log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(.*?)\\s*$" $text]
        if {[llength $found] != 2 * $count} {
            error "$path prints $name [expr {[llength $found] / 2}] times, not $count"
        }
        set sum 0.0
        foreach {- field} $found {
            set value [number $field]
            if {$value eq "" || $value < 0.0} {
                error "$path gives $name as '$field', not a number of at least 0"
            }
            set sum [expr {$sum + $value}]
        }
        dict set values $name [expr {$sum / $count}]
    }
    return $values
}

# Fit white + flicker / f to densities in A^2/Hz, each point weighted by its
# own value, and return {white flicker}; neither part is negative
proc noise::fit {frequencies densities} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $densities]} {
        error "a fit needs two or more densities, one for each frequency"
    }
    set aa 0.0
    set ab 0.0
    set bb 0.0
    set a1 0.0
    set b1 0.0
    foreach frequency $frequencies density $densities {
        if {$density <= 0.0} {
            error "a density of $density at $frequency Hz cannot be fitted"
        }
        set a [expr {1.0 / $density}]
        set b [expr {1.0 / ($frequency * $density)}]
        set aa [expr {$aa + $a * $a}]
        set ab [expr {$ab + $a * $b}]
        set bb [expr {$bb + $b * $b}]
        set a1 [expr {$a1 + $a}]
        set b1 [expr {$b1 + $b}]
    }
    set determinant [expr {$aa * $bb - $ab * $ab}]
    if {$determinant <= 0.0} {
        error "the densities cannot be fitted: the frequencies must differ"
    }
    set white [expr {($a1 * $bb - $b1 * $ab) / $determinant}]
    set flicker [expr {($aa * $b1 - $ab * $a1) / $determinant}]
    if {$flicker < 0.0} {
        return [list [expr {$a1 / $aa}] 0.0]
    }
    if {$white < 0.0} {
        return [list 0.0 [expr {$b1 / $bb}]]
    }
    list $white $flicker
}

# Low-frequency density of each flicker pole, so that the poles add up to
# flicker / f between the first and the last: a pole at p of density A/p
# summed over poles spaced by a ratio r gives A pi / (2 ln r f)
proc noise::pole_densities {flicker} {
    variable poles
    set ratio [expr {double([lindex $poles 1]) / [lindex $poles 0]}]
    set weight [expr {2.0 * log($ratio) / acos(-1.0)}]
    lmap pole $poles {expr {$weight * $flicker / $pole}}
}

# Sigma of a white sampled source of density S (one-sided) and step ts
proc noise::sigma {density step} {
    if {$density < 0.0 || $step <= 0.0} {
        error "no source for a density of $density and a step of $step s"
    }
    expr {sqrt($density / (2.0 * $step))}
}

# Sources of one corner, as rows of the table
proc noise::corner {comparator_runs noise_runs mirror_runs step corner} {
    variable points
    variable suffixes
    variable locations
    # The comparator bench gives the delay at three common modes
    set delay [dict get [figures [file join $comparator_runs $corner run.log] delay_us 3] delay_us]
    set noise_log [file join $noise_runs $corner run.log]
    set mirror_log [file join $mirror_runs $corner run.log]
    set gm [expr {1e-6 * [dict get [figures $noise_log gm_us] gm_us]}]
    set pole [dict get [figures $mirror_log gate_pole_khz] gate_pole_khz]
    set rows {}
    foreach {location net pattern} $locations {
        set names [lmap suffix $suffixes {format $pattern $suffix}]
        if {$location eq "comparator"} {
            set read [figures $noise_log $names]
            set densities [lmap name $names {expr {pow(1e-9 * [dict get $read $name], 2)}}]
            set gain $gm
        } else {
            set read [figures $mirror_log $names]
            set densities [lmap name $names {expr {pow(1e-15 * [dict get $read $name], 2)}}]
            set gain 1.0
        }
        lassign [fit $points $densities] white flicker
        set sigmas [list [expr {$gain * [sigma $white $step]}]]
        foreach density [pole_densities $flicker] {
            lappend sigmas [expr {$gain * [sigma $density $step]}]
        }
        set row [list $corner $location $net [format %.6g $white] [format %.6g $flicker] \
            [format %.6g $gain] [expr {$location eq "comparator" ? [format %.6g $delay] : 0}] \
            [expr {$location eq "diode" ? [format %.6g $pole] : 0}]]
        foreach value $sigmas {
            lappend row [format %.6g $value]
        }
        lappend rows $row
    }
    return $rows
}

# Write the table of every corner
proc noise::main {argv} {
    variable columns
    variable poles
    if {[llength $argv] < 6} {
        usage
    }
    lassign $argv comparator_runs noise_runs mirror_runs step output
    set corners [lrange $argv 5 end]
    set step [number $step]
    if {$step eq "" || $step <= 0.0} {
        error "the step '[lindex $argv 3]' is not a positive number of seconds"
    }
    set lines [list \
        "# Noise sources of the jitter bench, generated by benches/noise_sources.tcl from the" \
        "# comparator, comparator_noise and mirror_noise runs of make noise-sources; do not edit." \
        "# Densities in A^2/Hz or V^2/Hz (white) and A^2 or V^2 (flicker, over f), the" \
        "# comparator's referred to its input and turned into a current at the pair's drain" \
        "# by the gain in A/V; the comparator's delay on the ramp and the pole of the mirror's" \
        "# gate; sigmas in A for a step of $step s, the white source first and then the flicker" \
        "# poles at [join $poles {, }] Hz." \
        "# [join $columns]"]
    set count 0
    foreach corner $corners {
        puts "reading the noise logs of $corner"
        foreach row [corner $comparator_runs $noise_runs $mirror_runs $step $corner] {
            lappend lines [join $row]
            incr count
        }
    }
    set handle [open $output w]
    puts $handle [join $lines \n]
    close $handle
    puts "wrote $count sources to $output"
}

# Read the table and return the rows of a corner as a dict by location
proc noise::sources {path corner} {
    variable columns
    variable locations
    if {![file readable $path]} {
        error "no noise source table $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set step ""
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {for a step of (\S+) s,} $line -> value]} {
            set step [number $value]
        }
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number has [llength $fields] fields, not [llength $columns]"
        }
        foreach field [lrange $fields 3 end] {
            if {[number $field] eq "" || $field < 0.0} {
                error "$path line $number: '$field' is not a number of at least 0"
            }
        }
        if {[lindex $fields 0] ne $corner} continue
        set location [lindex $fields 1]
        if {[dict exists $found $location]} {
            error "$path gives $location twice at $corner"
        }
        set row {}
        foreach column $columns field $fields {
            dict set row $column $field
        }
        dict set found $location $row
    }
    if {$step eq ""} {
        error "$path does not give the sources' step"
    }
    foreach {location net pattern} $locations {
        if {![dict exists $found $location]} {
            error "$path has no $location source at $corner"
        }
    }
    list $step $found
}

# Run main only when tclsh was started with this script, so that the
# jitter bench and the tests can source its procs
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {noise::main $argv} message]} {
        puts stderr "noise_sources.tcl: $message"
        exit 1
    }
}
