# Equation model tests

source [file join [file dirname [info script]] lib.tcl]
source [file join $test::root model stretcher_model.tcl]
cd $test::root
set env(OMP_NUM_THREADS) 1

set script [file join $test::root model stretcher_model.tcl]
set cases [file join $test::root tests cases]
set kit [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]
set folder [file join $test::root build tests model]
file delete -force $folder
file mkdir $folder

# Write a header as signoff would, with the kit's MIM parameters of a corner
proc header {name {switch 0} {parameters parameters_cap_nom.spice}} {
    global folder kit
    set path [file join $folder $name.spice]
    set lines [list "* $name" ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=$switch" \
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"]
    if {$parameters ne ""} {
        lappend lines ".include [file join $kit $parameters]"
    }
    lappend lines ".temp 27" ".param vdd=1.2"
    model::write $path [join $lines \n]
    return $path
}

# Run the command on a netlist of tests/cases in a folder of its own
proc command {name netlist header args} {
    global folder script
    set run [file join $folder $name]
    file mkdir $run
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) [file join $::cases $netlist]
    set ::env(SIGNOFF_DIR) $run
    puts "running the model on $netlist ($name)"
    flush stdout
    test::run tclsh $script {*}$args
}

# A refused run: non-zero exit, a message and no figure
proc refused {result pattern} {
    lassign $result code output
    expr {$code != 0 && [regexp -- "stretcher_model.tcl: .*$pattern" $output]
        && ![regexp -line {^\s*\w+\s*=\s*\S+\s*$} $output] ? 1 : "exit $code: $output"}
}

# Give a figure from model::figures
proc figure {figures name} {
    dict get $figures $name
}

# Hand values: 50 nA 4 pF / (1 pF 12.5 nA) is exactly 16
test::case factor_by_hand {
    expr {[model::factor 50e-9 12.5e-9 1e-12 4e-12] == 16.0}
}
test::case figures_by_hand {
    set figures [model::figures 50e-9 12.5e-9 1e-12 4e-12 16.0]
    expr {[figure $figures i_f_na] == 50 && [figure $figures i_st_na] == 12.5
        && [figure $figures c_f_ff] == 1000 && [figure $figures c_st_ff] == 4000
        && [figure $figures factor_model] == 16 && [figure $figures error_pct] == 0 ? 1 : $figures}
}

# Errors just past and just inside 2%: a C_st of 4.0825 pF makes the model
# 16.33 against 16.0 (+2.0625%), 4.0775 pF 16.31 (+1.9375%); 3.9175 pF
# and 3.9225 pF make 15.67 and 15.69 (-2.0625% and -1.9375%)
foreach {name c_st signed} {
    above_past 4.0825e-12 2.0625 above_inside 4.0775e-12 1.9375
    below_past 3.9175e-12 -2.0625 below_inside 3.9225e-12 -1.9375
} {
    test::case error_$name {
        set figures [model::figures 50e-9 12.5e-9 1e-12 $c_st 16.0]
        set magnitude [figure $figures error_pct]
        expr {[test::near [figure $figures error_signed_pct] $signed 1e-4]
            && [test::near $magnitude [expr {abs($signed)}] 1e-4]
            && ($magnitude > 2) == ($name in {above_past below_past}) ? 1 : $figures}
    }
}

# The simulated factor above the model's, both sides of 2%: 16 against
# 16.33 is -2.0208% and against 16.31 -1.9007%
foreach {name sim signed} {sim_past 16.33 -2.0208 sim_inside 16.31 -1.9007} {
    test::case error_$name {
        set figures [model::figures 50e-9 12.5e-9 1e-12 4e-12 $sim]
        expr {[test::near [figure $figures error_signed_pct] $signed 1e-4]
            && [test::near [figure $figures error_pct] [expr {abs($signed)}] 1e-4] ? 1 : $figures}
    }
}

# One MIM unit by hand: 2 fF/um2 (22.21 + 0.15)^2 um2 = 999.9392 fF
test::case mim_unit_by_hand {
    set value [model::mim_capacitance 22.21 22.21 2e-15 0.15]
    expr {[test::near [expr {$value * 1e15}] 999.93 0.01] ? 1 : $value}
}

# The kit's terms read from the header's parameter file: 2 fF/um2 and
# 0.15 um nominal, 2.23 fF/um2 and 0.245 um at the high corner
test::case mim_terms_nominal {
    lassign [model::header [header nominal]] parameters file
    lassign [model::mim_terms $parameters $file] area edge
    expr {[test::near $area 2e-15 1e-21] && [test::near $edge 0.15 1e-9] ? 1 : "$area $edge"}
}
test::case mim_terms_high {
    lassign [model::header [header high 0 parameters_cap_high.spice]] parameters file
    lassign [model::mim_terms $parameters $file] area edge
    expr {[test::near $area 2.23e-15 1e-21] && [test::near $edge 0.245 1e-9] ? 1 : "$area $edge"}
}

# Node sums on a hand netlist with MIM units, couplings on both nodes and
# one between V_f and V_st
set nodes [model::netlist [file join $cases model_nodes.spice] 2e-15 0.15]
test::case node_sum_vf {
    set value [expr {[lindex $nodes 2] * 1e15}]
    expr {[test::near $value 1064.3392 1e-6] ? 1 : $value}
}
test::case node_sum_vst {
    set value [expr {[lindex $nodes 3] * 1e15}]
    expr {[test::near $value 1343.9842 1e-6] ? 1 : $value}
}

# A node that enters a subcircuit of the project is refused
test::case hidden_capacitance_fails {
    set failed [catch {model::netlist [file join $cases model_hidden.spice] 2e-15 0.15} message]
    expr {$failed && [string match "*vf enters hm_cap_array*" $message] ? 1 : $message}
}

# Missing or garbled inputs stop the command before any figure
set nominal [header nominal]
test::case missing_vst_fails {
    refused [command novst model_novst.spice $nominal] {no node vst}
}
test::case garbled_netlist_fails {
    refused [command garbled model_garbled.spice $nominal] {'1.0.0p' is not a capacitance}
}
test::case missing_netlist_fails {
    refused [command nonetlist model_none.spice $nominal] {cannot read the netlist}
}
test::case missing_header_fails {
    refused [command noheader model_standin.spice [file join $folder none.spice]] {cannot read the header}
}
test::case header_without_mim_fails {
    refused [command nomim model_standin.spice [header nomim 0 ""]] {parameters_cap_\*\.spice files, not one}
}
test::case process_draw_fails {
    refused [command draw model_standin.spice [header draw 1]] {draws a process sample}
}

# Broken simulators: a failing run, a log without currents, an empty log
test::case failing_ngspice_fails {
    refused [command failing model_standin.spice $nominal -ngspice [file join $cases ngspice_failing]] \
        {ngspice failed on op.sp: Error: could not find a valid modelname}
}
test::case garbled_ngspice_fails {
    refused [command garbled_log model_standin.spice $nominal -ngspice [file join $cases ngspice_garbled]] \
        {gives on_f_na 0 times}
}
test::case silent_ngspice_fails {
    refused [command silent model_standin.spice $nominal -ngspice true] {empty log}
}

# The whole path on the ideal stand-in: 50 nA 4.2 pF / (1 pF 12.5 nA) = 16.8
# from the model, and the same slope from its frames
set result [command standin model_standin.spice $nominal]
puts [lindex $result 1]
test::case standin_model {
    set wrong [test::misfits $result {i_f_na 50 1e-4 i_st_na 12.5 1e-4 c_f_ff 1000 1e-3
        c_st_ff 4200 1e-3 factor_model 16.8 1e-6}]
    expr {[llength $wrong] ? $wrong : 1}
}
test::case standin_agrees {
    set wrong [test::misfits $result {factor_sim 16.8 0.03}]
    set error [test::figure [lindex $result 1] error_pct]
    expr {![llength $wrong] && [string is double -strict $error] && $error < 0.2 ? 1 : "$wrong $error"}
}

# Leakage into both nodes, in proportion to their capacitance, stays out of
# the sink currents and cancels in the transient
set result [command standin_leak model_standin_leak.spice $nominal]
puts [lindex $result 1]
test::case standin_leak_model {
    set wrong [test::misfits $result {i_f_na 50 1e-3 i_st_na 12.5 1e-3 factor_model 16.8 1e-5}]
    expr {[llength $wrong] ? $wrong : 1}
}
test::case standin_leak_agrees {
    set wrong [test::misfits $result {factor_sim 16.8 0.03}]
    set error [test::figure [lindex $result 1] error_pct]
    expr {![llength $wrong] && [string is double -strict $error] && $error < 0.2 ? 1 : "$wrong $error"}
}

test::done
