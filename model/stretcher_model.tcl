# Stretcher equation model

source [file join [file dirname [file normalize [info script]]] .. benches frames.tcl]

namespace eval model {
    variable cell stretcher
    variable ports {VDD VSS IBIAS PRE TF TST}
    variable nodes {vf vst}
    variable mim sky130_fd_pr__cap_mim_m3_1
    variable area_name sw_cap_mim_ca
    variable edge_name sw_cap_mim_dw
    # The operating point holds both nodes this far below VDD, in V
    variable drop 0.2
    variable bias 12.5n
    variable options "reltol=1e-4 chgtol=1e-16 trtol=2 klu"
    # T_f of each frame in us. No frame precedes the two points: the first
    # frame after the operating point read T_st within 1.5 ns of the same
    # T_f after a completed conversion at tt, ff_1v26_85c and ss_1v14_m40c,
    # because PRE resets both nodes and the flip-flop before TF rises.
    variable schedule {2 8}
    variable tf_start 14.0
    # Largest time step, with the truncation error held as in tf_sweep
    variable step 250n
    variable ngspice ngspice
}

proc model::usage {} {
    error "usage: tclsh model/stretcher_model.tcl \[-ngspice PROGRAM\], with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set"
}

# Read a number with an optional SPICE suffix
proc model::spice_number {text} {
    set scale {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^(.*?)(meg|[fpnumkgt])?$} $text -> mantissa suffix]} {
        return ""
    }
    set value [frames::number $mantissa]
    if {$value eq ""} {
        return ""
    }
    expr {$value * [dict get $scale [string tolower $suffix]]}
}

# Read a whole file that must hold something
proc model::read_text {path what} {
    if {$path eq ""} {
        error "no $what given"
    }
    if {[catch {open $path r} handle]} {
        error "cannot read the $what $path"
    }
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "the $what $path is empty"
    }
    return $text
}

# Split SPICE text into statements of {line text}, with continuations
# joined and comments dropped
proc model::statements {text} {
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "line $number continues no statement"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }
    return $statements
}

# Read the header's numeric parameters and the MIM parameter file it includes
proc model::header {path} {
    set parameters {}
    set files {}
    foreach statement [statements [read_text $path header]] {
        set line [lindex $statement 1]
        if {[regexp -nocase {^\.param\s+(.*)$} $line -> assignments]} {
            foreach {- name text} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $assignments] {
                set value [frames::number $text]
                if {$value ne ""} {
                    dict set parameters [string tolower $name] $value
                }
            }
        } elseif {[regexp -nocase {^\.include\s+(\S+)$} $line -> file]} {
            set file [string trim $file {"'}]
            if {[regexp {^parameters_cap_\w+\.spice$} [file tail $file]]} {
                lappend files [file join [file dirname $path] $file]
            }
        }
    }
    if {[llength $files] != 1} {
        error "the header $path includes [llength $files] parameters_cap_*.spice files, not one"
    }
    list $parameters [lindex $files 0]
}

# Evaluate a parameter expression of numbers, names and + - * / ( )
proc model::evaluate {expression parameters} {
    set tokens [regexp -all -inline {[0-9]+\.?[0-9]*(?:[eE][-+]?[0-9]+)?|\.[0-9]+(?:[eE][-+]?[0-9]+)?|[A-Za-z_]\w*|\S} $expression]
    set terms {}
    foreach token $tokens {
        if {[string is digit [string index $token 0]] || [string index $token 0] eq "."} {
            lappend terms "double($token)"
        } elseif {[regexp {^[A-Za-z_]} $token]} {
            set name [string tolower $token]
            if {![dict exists $parameters $name]} {
                error "'$expression' uses $token, which the header does not set"
            }
            lappend terms "double([dict get $parameters $name])"
        } elseif {$token in {+ - * / ( )}} {
            lappend terms $token
        } else {
            error "cannot read '$expression'"
        }
    }
    if {[catch {expr [join $terms " "]} value]} {
        error "cannot read '$expression'"
    }
    return $value
}

# Read the MIM area term (F/um2) and edge term (um) at the header's corner
proc model::mim_terms {parameters path} {
    variable area_name
    variable edge_name
    set text [read_text $path "MIM parameter file"]
    set terms {}
    foreach name [list $area_name $edge_name] {
        set pattern [format {^\.param\s+%s\s*=\s*\{([^\}]*)\}(.*)$} $name]
        if {![regexp -nocase -line $pattern $text -> nominal random]} {
            error "cannot read $name in $path"
        }
        set value [evaluate $nominal $parameters]

        # Refuse a live process draw, whose value the model cannot know
        if {[string trim $random] ne ""} {
            if {![regexp -nocase {^\s*\+\s*(\w+)\s*\*\s*(\w+)\s*\*\s*a?gauss\s*\([^()]*\)\s*$} $random -> first second]} {
                error "cannot read the random part of $name in $path: $random"
            }
            if {[evaluate "$first * $second" $parameters] != 0.0} {
                error "$name in $path draws a process sample ($first * $second is not 0), so its value is unknown to the model"
            }
        }
        if {$value <= 0.0} {
            error "$name reads $value in $path, not positive"
        }
        lappend terms $value
    }
    lassign $terms area edge
    list $area [expr {$edge * 1e6}]
}

# Give a MIM unit's capacitance from the kit's model, edge in um
proc model::mim_capacitance {w l area edge} {
    expr {$area * ($w + $edge) * ($l + $edge)}
}

# Find the cell's subcircuit, as {header-statement body-statements}
proc model::subcircuit {statements cell} {
    set start ""
    set body {}
    foreach statement $statements {
        set fields [regexp -all -inline {\S+} [lindex $statement 1]]
        set keyword [string tolower [lindex $fields 0]]
        if {$start eq ""} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $fields 1] $cell]} {
                set start $statement
            }
            continue
        }
        if {$keyword eq ".ends"} {
            return [list $start $body]
        }
        if {$keyword eq ".subckt"} {
            error "line [lindex $statement 0]: a subcircuit starts inside $cell"
        }
        lappend body $statement
    }
    if {$start eq ""} {
        error "no subcircuit $cell"
    }
    error "the subcircuit $cell has no .ends"
}

# Read the ports of a subcircuit's header statement
proc model::ports {statement} {
    lmap field [lrange [regexp -all -inline {\S+} [lindex $statement 1]] 2 end] {
        expr {[string first = $field] >= 0 ? [continue] : $field}
    }
}

# Read one capacitor or MIM statement as {terminals value}; any other
# statement gives {terminals ""} with every field after the name
proc model::element {statement area edge} {
    variable mim
    lassign $statement number line
    set fields [regexp -all -inline {\S+} $line]
    set name [lindex $fields 0]
    switch -- [string tolower [string index $name 0]] {
        c {
            if {[llength $fields] != 4} {
                error "line $number: a capacitor of [llength $fields] fields, not 4: $line"
            }
            lassign $fields - first second text
            set value [spice_number $text]
            if {$value eq "" || $value < 0.0} {
                error "line $number: '$text' is not a capacitance: $line"
            }
            return [list [list $first $second] $value]
        }
        x {
            set terminals {}
            set settings {}
            foreach field [lrange $fields 1 end] {
                if {[string first = $field] >= 0} {
                    lappend settings $field
                } elseif {[llength $settings]} {
                    error "line $number: '$field' follows the parameters: $line"
                } else {
                    lappend terminals $field
                }
            }
            set model [lindex $terminals end]
            set terminals [lrange $terminals 0 end-1]
            if {![string equal -nocase $model $mim]} {
                return [list $terminals "" $model]
            }

            # Read a MIM unit's w and l, and nothing else
            if {[llength $terminals] != 2} {
                error "line $number: a MIM unit of [llength $terminals] terminals, not 2: $line"
            }
            set size {}
            foreach setting $settings {
                lassign [split $setting =] key text
                set key [string tolower $key]
                set value [spice_number $text]
                if {$key ni {w l} || [dict exists $size $key] || $value eq "" || $value <= 0.0} {
                    error "line $number: cannot read '$setting' of a MIM unit: $line"
                }
                dict set size $key $value
            }
            if {[dict size $size] != 2} {
                error "line $number: a MIM unit without w and l: $line"
            }
            return [list $terminals [mim_capacitance [dict get $size w] [dict get $size l] $area $edge] $model]
        }
        default {
            return [list [lrange $fields 1 end] ""]
        }
    }
}

# Sum the capacitance on a node: MIM units and extracted capacitors with
# one terminal on it, a coupling to any other net counted whole
proc model::node_capacitance {body node area edge} {
    set total 0.0
    set seen 0
    foreach statement $body {
        lassign [element $statement $area $edge] terminals value model
        set count [llength [lsearch -all -exact -nocase $terminals $node]]
        if {$count == 0} continue
        set seen 1
        if {$value ne ""} {
            if {$count == 1} {
                set total [expr {$total + $value}]
            }
            continue
        }

        # Refuse a subcircuit that would hide capacitance on the node
        if {$model ne "" && ![regexp -nocase {^sky130_fd_pr__[np]fet_} $model]} {
            error "line [lindex $statement 0]: $node enters $model, whose capacitance the model cannot read"
        }
    }
    if {!$seen} {
        error "no node $node in the subcircuit"
    }
    if {$total <= 0.0} {
        error "no capacitance on $node"
    }
    return $total
}

# Copy the netlist with the nodes added to the cell's ports
proc model::with_ports {text cell nodes} {
    set lines {}
    set state before
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {$state eq "header" && [string index $trimmed 0] ne "+"} {
            lappend lines "+ [join $nodes]"
            set state after
        }
        if {$state eq "before" && [regexp -nocase "^\\.subckt\\s+$cell\\s" "$trimmed "]} {
            set state header
        }
        lappend lines $line
    }
    if {$state ne "after"} {
        error "cannot add ports to the subcircuit $cell"
    }
    join $lines \n
}

# Write a file
proc model::write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Run ngspice on a deck in its folder and return its log, refusing a
# failed or silent run
proc model::simulate {deck} {
    variable ngspice
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    file delete $log
    puts "running $ngspice -b [file tail $deck] in $folder"
    flush stdout
    set here [pwd]
    cd $folder
    set failed [catch {exec $ngspice -b $deck >& $log} message]
    cd $here
    set text ""
    if {[file exists $log]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
    }
    set errors [regexp -all -inline -line -nocase {^\s*error\M.*$|^.*\maborted\M.*$|^.*timestep too small.*$} $text]
    if {$failed} {
        error "ngspice failed on [file tail $deck]: [expr {[llength $errors] ? [lindex $errors 0] : $message}]"
    }
    if {[string trim $text] eq ""} {
        error "ngspice wrote an empty log for [file tail $deck]"
    }
    if {[llength $errors]} {
        error "ngspice reports on [file tail $deck]: [string trim [lindex $errors 0]]"
    }
    return $text
}

# Instance of the cell, its own ports first
proc model::instance {ports extra} {
    variable cell
    return "Xdut [join $ports] [join $extra] $cell"
}

# Measure I_f and I_st at the operating point of a copy of the netlist
# whose nodes are ports, each held at VDD - 0.2 V; return them in A. Each is
# the change of its node's current when its cell turns on, so the precharge
# switches' leakage, which enters both nodes in proportion to their
# capacitance and cancels in a conversion, stays out of the sink currents.
proc model::currents {header text ports folder} {
    variable cell
    variable nodes
    variable drop
    variable bias
    variable options
    set netlist [file join $folder ports.spice]
    write $netlist [with_ports $text $cell $nodes]
    lassign $nodes f st
    set deck [file join $folder op.sp]
    write $deck [join [list \
        "* Stretcher operating point of the model" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        [instance $ports $nodes] \
        "Vdd VDD 0 {vdd}" \
        "Vss VSS 0 0" \
        "Ibias 0 IBIAS $bias" \
        "Vpre PRE 0 0" \
        "Vtf TF 0 {vdd}" \
        "Vtst TST 0 {vdd}" \
        "Vhold_f $f 0 {vdd - $drop}" \
        "Vhold_st $st 0 {vdd - $drop}" \
        ".options $options" \
        ".control" \
        "set num_threads = 1" \
        "set numdgt = 12" \
        "op" \
        "let on_f_na = -1e9 * i(vhold_f)" \
        "let on_st_na = -1e9 * i(vhold_st)" \
        "print on_f_na" \
        "print on_st_na" \
        "alter vtf dc = 0" \
        "alter vtst dc = 0" \
        "op" \
        "let off_f_na = -1e9 * i(vhold_f)" \
        "let off_st_na = -1e9 * i(vhold_st)" \
        "print off_f_na" \
        "print off_st_na" \
        ".endc" \
        ".end"] \n]
    set log [simulate $deck]

    # Read each current once, and take each cell's share
    set read {}
    foreach name {on_f_na on_st_na off_f_na off_st_na} {
        set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $log]
        if {[llength $values] != 2} {
            error "the operating point log [file rootname $deck].log gives $name [expr {[llength $values] / 2}] times, not once"
        }
        set value [frames::number [lindex $values 1]]
        if {$value eq ""} {
            error "the operating point log gives $name as '[lindex $values 1]', not a number"
        }
        dict set read $name $value
    }
    set found {}
    foreach node {f st} {
        set value [expr {[dict get $read on_${node}_na] - [dict get $read off_${node}_na]}]
        if {$value <= 0.0} {
            error "the operating point gives I_$node = $value nA, so its cell does not discharge its node"
        }
        lappend found [expr {$value * 1e-9}]
    }
    return $found
}

# Build the PWL of TF for a schedule of T_f in us
proc model::tf_wave {schedule} {
    variable tf_start
    set points {}
    set frame 0
    foreach tf $schedule {
        set rise [expr {$frame * $frames::period + $tf_start}]
        set fall [expr {$rise + $tf}]
        lappend points [format "+ %gu 0 %gu {vdd} %gu {vdd} %gu 0" \
            $rise [expr {$rise + 0.01}] $fall [expr {$fall + 0.01}]]
        incr frame
    }
    return "Vtf TF 0 PWL(\n[join $points \n])"
}

# Write the control block of a frame deck: the transient to stop (us) with
# a largest step, and the frames' waveforms into data, as frames.tcl reads
# them; extra lines come before the transient
proc model::frames_control {stop step data {extra {}}} {
    list ".control" "set num_threads = 1" "set numdgt = 12" "set wr_singlescale" "set wr_vecnames" \
        {*}$extra "tran 100n [format %gu $stop] 0 $step" \
        "wrdata [file tail $data] v(vdd) v(tf) v(tst) v(xdut.cmp)" ".endc"
}

# Run the frames on the netlist as drawn and fit T_st against T_f
proc model::transient {header netlist ports folder} {
    variable schedule
    variable step
    variable bias
    variable options
    set data [file join $folder frames.dat]
    file delete $data
    set stop [expr {[llength $schedule] * $frames::period}]
    set deck [file join $folder frames.sp]
    write $deck [join [list \
        "* Stretcher frames of the model" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        [instance $ports {}] \
        "Vdd VDD 0 {vdd}" \
        "Vss VSS 0 0" \
        "Ibias 0 IBIAS $bias" \
        "Vpre PRE 0 PULSE(0 {vdd} 0 10n 10n 12u [format %gu $frames::period])" \
        [tf_wave $schedule] \
        ".options $options" \
        {*}[frames_control $stop $step $data] \
        ".end"] \n]
    simulate $deck
    if {![file exists $data]} {
        error "ngspice wrote no [file tail $data]"
    }

    # Measure each frame with the sweep's reader and fit its line
    frames::read_log $data
    set results [lindex [frames::measure $schedule] 0]
    set lines {}
    set frame 0
    foreach result $results {
        dict with result {
            if {$pulses != 1} {
                error "frame $frame (T_f $tf us) has $pulses TST pulses, not one"
            }
            lappend lines [format "frame %d: tf_us %.4f tst_us %s" $frame $tf [frames::fixed $tst 4]]
        }
        incr frame
    }
    set xs [lmap result $results {dict get $result tf}]
    set ys [lmap result $results {dict get $result tst}]
    set slope [lindex [frames::fit $xs $ys] 0]
    if {$slope <= 0.0} {
        error "the transient's factor is [frames::fixed $slope 6], not positive"
    }
    list $slope $lines
}

# Give the factor of equations (3) and (4)
proc model::factor {i_f i_st c_f c_st} {
    expr {($i_f * $c_st) / ($c_f * $i_st)}
}

# Give the figures, as name value, from SI currents and capacitances
proc model::figures {i_f i_st c_f c_st factor_sim} {
    set factor_model [factor $i_f $i_st $c_f $c_st]
    set signed [expr {100.0 * ($factor_model - $factor_sim) / $factor_sim}]
    list \
        i_f_na [frames::fixed [expr {$i_f * 1e9}] 4] \
        i_st_na [frames::fixed [expr {$i_st * 1e9}] 4] \
        c_f_ff [frames::fixed [expr {$c_f * 1e15}] 3] \
        c_st_ff [frames::fixed [expr {$c_st * 1e15}] 3] \
        factor_model [frames::fixed $factor_model 6] \
        factor_sim [frames::fixed $factor_sim 6] \
        error_signed_pct [frames::fixed $signed 4] \
        error_pct [frames::fixed [expr {abs($signed)}] 4]
}

# Read the netlist's cell and sum both nodes' capacitance, as
# {text ports c_f c_st}
proc model::netlist {path area edge} {
    variable cell
    variable ports
    variable nodes
    set text [read_text $path netlist]
    lassign [subcircuit [statements $text] $cell] start body
    set found [ports $start]
    if {[lsort [lmap port $found {string toupper $port}]] ne [lsort $ports]} {
        error "the subcircuit $cell has the ports {$found}, not {$ports}"
    }
    foreach node $nodes {
        if {[lsearch -exact -nocase $found $node] >= 0} {
            error "$node is already a port of $cell"
        }
    }
    set capacitances [lmap node $nodes {node_capacitance $body $node $area $edge}]
    list $text $found {*}$capacitances
}

proc model::main {argv} {
    variable ngspice
    while {[llength $argv]} {
        set argv [lassign $argv option]
        if {$option ne "-ngspice" || ![llength $argv]} usage
        set argv [lassign $argv ngspice]
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set folder [file normalize $::env(SIGNOFF_DIR)]
    if {![file isdirectory $folder]} {
        error "SIGNOFF_DIR $folder is not a folder"
    }

    # Read the MIM terms and both nodes' capacitance
    lassign [header $header] parameters parameter_file
    lassign [mim_terms $parameters $parameter_file] area edge
    lassign [netlist $netlist $area $edge] text ports c_f c_st
    puts [format "MIM unit terms from %s: %g F/um2, %g um" $parameter_file $area $edge]
    flush stdout

    # Simulate the sinks' currents and the frames
    lassign [currents $header $text $ports $folder] i_f i_st
    lassign [transient $header $netlist $ports $folder] factor_sim lines

    # Print only once every figure is known, so a failure prints none
    foreach line $lines {
        puts $line
    }
    foreach {name value} [figures $i_f $i_st $c_f $c_st $factor_sim] {
        puts "$name = $value"
    }
}

# Run main only when tclsh was started with this script, so that tests can
# source its procs
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $argv} message]} {
        puts stderr "stretcher_model.tcl: $message"
        exit 1
    }
}
