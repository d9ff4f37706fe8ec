#!/usr/bin/env tclsh
# Stretcher sizing

proc fail {message} {
    puts stderr "sizing: $message"
    exit 1
}

proc show {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

proc is_number {text} {
    regexp -nocase {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?$} $text
}

# Read a number with an optional SPICE suffix
proc spice_number {text} {
    set scale {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {![regexp -nocase {^(.*?)(meg|[fpnumk])?$} $text -> mantissa suffix] || ![is_number $mantissa]} {
        return ""
    }
    set value [expr {double($mantissa) * [dict get $scale [string tolower $suffix]]}]
    if {abs($value) == Inf} {return ""}
    return $value
}

# Parse the options
set values {
    if 50n ist 12.5n cf 1p cst 4p fclk 62.5k
    unit_w 2 unit_l 20 series 7 gm_id "" ngspice ngspice
}
set no_sim 0
for {set i 0} {$i < $argc} {incr i} {
    set arg [lindex $argv $i]
    set name [string range $arg 1 end]
    if {$arg eq "-no_sim"} {
        set no_sim 1
        continue
    }
    if {[string index $arg 0] ne "-" || ![dict exists $values $name]} {
        fail "unknown option '$arg'"
    }
    set next [lindex $argv [incr i]]
    if {$i >= $argc || $next eq "-no_sim" || ([string index $next 0] eq "-"
            && [dict exists $values [string range $next 1 end]])} {
        fail "$arg needs a value"
    }
    dict set values $name $next
}

# Check every value before any figure is printed
dict for {name text} $values {
    if {$name in {ngspice series} || ($name eq "gm_id" && $text eq "")} continue
    set value [spice_number $text]
    if {$value eq "" || $value <= 0} {
        fail "-$name must be a positive number, got '$text'"
    }
    set $name $value
}
set series_text [dict get $values series]
if {![regexp {^[0-9]+$} $series_text] || [set series [scan $series_text %d]] < 1} {
    fail "-series must be a whole number above 0, got '$series_text'"
}
set ngspice [dict get $values ngspice]
if {$no_sim && ![info exists gm_id]} {fail "-no_sim needs -gm_id"}
if {!$no_sim && [info exists gm_id]} {fail "-gm_id is taken from ngspice unless -no_sim is given"}
if {$unit_w < 0.42} {fail "-unit_w [format %g $unit_w] um is below the model's least width of 0.42 um"}
if {$unit_l < 0.35 || $unit_l > 20} {
    fail "-unit_l [format %g $unit_l] um is outside 0.35 to 20 um, use -series for longer units"
}

# Find the kit
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {fail "PDK_ROOT is not set"}
set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]
if {![file isdirectory $combined]} {fail "no kit models in $combined"}

proc read_text {path} {
    if {[catch {open $path} handle]} {fail "cannot read $path"}
    set text [read $handle]
    close $handle
    return $text
}

# Check the factor of equation (4)
set factor [expr {($if * $cst) / ($cf * $ist)}]
show factor $factor
if {$factor < 15.52 - 1e-9 || $factor > 16.48 + 1e-9} {
    fail "factor [format %.6g $factor] is outside 15.52 to 16.48"
}

# Check the swing on C_f over the longest residue
set tf_max [expr {0.5 / $fclk}]
set swing [expr {$if * $tf_max / $cf}]
show tf_max_us [expr {$tf_max * 1e6}]
show swing_v $swing
if {$swing > 0.4 + 1e-9} {
    fail "swing [format %.6g $swing] V on C_f is above 0.4 V"
}

# Cut the lines from one marker to the next
proc block {text first last} {
    set lines {}
    foreach line [split $text \n] {
        if {[llength $lines] == 0 && ![regexp $first $line]} continue
        lappend lines $line
        if {[llength $lines] > 1 && [regexp $last $line]} {return [join $lines \n]}
    }
    return ""
}

# Read the MIM model and the parameters of the tt corner
set models [file join $combined continuous models_capacitors.spice]
set mim [block [read_text $models] {^\.subckt\s+sky130_fd_pr__cap_mim_m3_1\s} {^\.ends}]
if {![regexp {wc\s*=\s*\{\s*w\s*\+\s*(\w+)\s*\*\s*1e6\s*\}} $mim -> dw_name]
        || ![regexp {carea\s*=\s*\{\s*(\w+)\s*\*\s*wc\s*\*\s*lc\M} $mim -> ca_name]} {
    fail "cannot read the area and edge terms of sky130_fd_pr__cap_mim_m3_1 in $models"
}
set library [file join $combined sky130.lib.spice]
set tt [block [read_text $library] {^\.lib\s+tt\s*$} {^\.endl}]
if {![regexp -line {^\.param\s+corner_factor\s*=\s*(\S+)\s*$} $tt -> corner_factor]
        || ![is_number $corner_factor]} {
    fail "cannot read the tt corner from $library"
}
set found {}
foreach {-> include} [regexp -all -inline -line {^\.include\s+(\S+)} $tt] {
    set text [read_text [file join $combined $include]]
    foreach name [list $ca_name $dw_name] {
        set pattern [format {^\.param\s+%s\s*=\s*\{([^+\}]+)\+corner_factor\*([^\}]+)\}} $name]
        if {[regexp -line $pattern $text -> base shift] && [is_number $base] && [is_number $shift]} {
            dict set found $name [expr {$base + $corner_factor * $shift}]
        }
    }
}
foreach name [list $ca_name $dw_name] {
    if {![dict exists $found $name]} {fail "cannot read $name for the tt corner from $combined"}
}

# Size a square MIM unit of 1 pF
# The model has no perimeter term: it widens each side by dw, so C = Ca (s + dw)^2.
set mim_ca [expr {[dict get $found $ca_name] * 1e15}]
set mim_dw [expr {[dict get $found $dw_name] * 1e6}]
show mim_ca_ff_um2 $mim_ca
show mim_dw_um $mim_dw
show mim_side_um [expr {sqrt(1000.0 / $mim_ca) - $mim_dw}]

# Read the threshold mismatch of the mirror device
set global [file join $combined continuous models_global.spice]
if {![regexp {sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt\s*=\s*(\S+)} [read_text $global] -> avt]
        || ![is_number $avt] || $avt <= 0} {
    fail "cannot read sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt from $global"
}

# Write the deck: two diode stacks at I_st and 1.01 I_st
proc stack_deck {ist unit_w unit_l series} {
    global combined
    set lines [list "* mirror unit operating point" \
        ".lib $combined/sky130.lib.spice tt" ".temp 27"]
    foreach stack {a b} current [list $ist [expr {1.01 * $ist}]] {
        lappend lines "I$stack 0 g$stack $current"
        for {set n 1} {$n <= $series} {incr n} {
            set drain [expr {$n == 1 ? "g$stack" : "$stack[expr {$n - 1}]"}]
            set source [expr {$n == $series ? "0" : "$stack$n"}]
            lappend lines "X$stack$n $drain g$stack $source 0 sky130_fd_pr__nfet_01v8_lvt w=$unit_w l=$unit_l"
        }
    }
    lappend lines .control op "set numdgt=12" "print v(ga) v(gb)" .endc .end
    return [join $lines \n]\n
}

# Run ngspice in its own folder
proc run_ngspice {ngspice deck} {
    global env
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    close [file tempfile folder [file join $base sizing]]
    file delete $folder
    file mkdir $folder
    set here [pwd]
    try {
        set handle [open [file join $folder .spiceinit] w]
        puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
        close $handle
        set handle [open [file join $folder unit.spice] w]
        puts -nonewline $handle $deck
        close $handle
        cd $folder
        set env(OMP_NUM_THREADS) 1
        set failed [catch {exec $ngspice -b unit.spice 2>@1} output]
    } finally {
        cd $here
        file delete -force $folder
    }
    if {$failed} {
        set lines [split [string trim [regsub {\n?child process exited abnormally$} $output ""]] \n]
        set index [lsearch -regexp -nocase $lines error]
        if {[llength $lines] == 0} {fail "ngspice failed without output"}
        fail "ngspice failed: [lindex $lines [expr {$index >= 0 ? $index : "end"}]]"
    }
    return $output
}

# Find gm/Id of one unit
if {!$no_sim} {
    set output [run_ngspice $ngspice [stack_deck $ist $unit_w $unit_l $series]]
    foreach node {ga gb} {
        if {![regexp -line "^v\\($node\\)\\s*=\\s*(\\S+)\\s*$" $output -> vgs_$node]
                || ![is_number [set vgs_$node]]} {
            fail "cannot read v($node) from the ngspice output"
        }
    }
    set step [expr {$vgs_gb - $vgs_ga}]
    if {$step <= 0} {fail "ngspice gave no rise in Vgs with current, got $step V"}
    set gm_id [expr {log(1.01) / $step}]
}
show gm_id $gm_id

# Check the spread of the 1:4 ratio
set area [expr {$unit_w * $unit_l * $series}]
set sigma_vt [expr {$avt / sqrt($area)}]
set ratio_sigma [expr {$gm_id * $sigma_vt * sqrt(1.25)}]
set area_min [expr {($gm_id * $avt * sqrt(1.25) / 0.007) ** 2}]
show sigma_vt_mv [expr {$sigma_vt * 1e3}]
show unit_area_um2 $area
show unit_area_min_um2 $area_min
show ratio_sigma_pct [expr {$ratio_sigma * 100}]
if {$ratio_sigma > 0.007} {
    fail "ratio sigma [format %.3g [expr {$ratio_sigma * 100}]]% is above 0.7%,\
        the unit needs at least [format %.0f $area_min] um2 of gate"
}
