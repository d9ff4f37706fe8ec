# Clamp bench readings

source [file join [file dirname [info script]] lib.tcl]
cd $test::root
set env(OMP_NUM_THREADS) 1

set figures {clamp_level_v drain_v clamp_margin_v clamp_share_pct dump_share_pct vclamp_v}

# Run the bench on a stand-in. The bench's own CB diode is a kit device, so
# the models are loaded even here.
proc stand_in {name} {
    test::bench benches/clamp.sp tests/cases/clamp_$name.spice 1
}

# A run that ngspice or the deck refuses, with none of the figures printed
proc refused {result} {
    global figures
    lassign $result code output
    set printed [lmap name $figures {test::figure $output $name}]
    expr {($code != 0 || [regexp -nocase -line {^\s*error} $output])
        && [string trim [join $printed ""]] eq ""}
}

# Check the level, the drain and the margin against their hand values
lassign [stand_in clamp_larger] code output
test::case clamp_level_by_hand {
    set level [test::figure $output clamp_level_v]
    set vclamp [test::figure $output vclamp_v]
    expr {$code == 0 && [test::near $level 0.40004 1e-6] && [test::near $vclamp 0.9 1e-6]
        ? 1 : "level $level, VCLAMP $vclamp"}
}
test::case clamp_margin_by_hand {
    set drain [test::figure $output drain_v]
    set margin [test::figure $output clamp_margin_v]
    expr {$code == 0 && [test::near $drain 0.79995 1e-6] && [test::near $margin 0.39991 1e-6]
        ? 1 : "margin $margin, drain $drain"}
}

# Check both shares with the clamp's the larger and with the leak's the
# larger, so that a swap of the two readings or a turned sign shows
foreach {name clamp dump} {
    clamp_larger 0.06 0.02
    dump_larger 0.02 0.06
} {
    lassign [stand_in $name] code output
    test::case clamp_shares_$name {
        set share [test::figure $output clamp_share_pct]
        set leak [test::figure $output dump_share_pct]
        expr {$code == 0 && [test::near $share $clamp 1e-5] && [test::near $leak $dump 1e-5]
            ? 1 : "clamp $share, dump $leak"}
    }
}

# Check a share just past and one just inside 0.1%
foreach {name hand} {share_past 0.105 share_inside 0.095} {
    lassign [stand_in $name] code output
    test::case clamp_$name {
        set share [test::figure $output clamp_share_pct]
        set past [string match *past $name]
        expr {$code == 0 && [test::near $share $hand 1e-5]
            && ($past ? $share > 0.1 : $share < 0.1) ? 1 : $share}
    }
}

# Check a level just below and one just above 0.3 V
foreach {name hand vclamp} {level_below 0.295 0.795 level_above 0.305 0.805} {
    lassign [stand_in $name] code output
    test::case clamp_$name {
        set level [test::figure $output clamp_level_v]
        set above [string match *above $name]
        expr {$code == 0 && [test::near $level $hand 1e-6]
            && [test::near [test::figure $output vclamp_v] $vclamp 1e-6]
            && ($above ? $level > 0.3 : $level < 0.3) ? 1 : $level}
    }
}

# Check that a netlist without the bias cell and a garbled one are refused
foreach name {nobias garbled} {
    set result [stand_in $name]
    test::case clamp_$name {refused $result}
}

# Calculate the level at tt from three lone kit devices, each at the current
# it carries in the cells at rest: the replica at the 50 nA of the four CB
# units less FP's 12.5 nA gives R, one of FP's sixteen fingers at a
# sixteenth of 12.5 nA with its source at R gives VCLAMP, and one clamp
# finger at a quarter of I_f with its gate at VCLAMP gives the level at its
# source. Unit-gain sources copy R and VCLAMP to the next device, so each
# device carries its own current alone.
set folder [file join $test::root build tests clamp_devices]
file delete -force $folder
file mkdir $folder
set handle [open $folder/deck.sp w]
puts $handle [join [list \
    "Clamp level from three lone kit devices" \
    ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
    "XRA VDD VDD N1 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20" \
    "XRB N1 VDD R 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20" \
    "Ireplica R 0 37.5n" \
    "Esource SOURCE 0 R 0 1" \
    "XFP VCLAMP VCLAMP SOURCE 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1" \
    "Ifp VDD VCLAMP 0.78125n" \
    "Egate GATE 0 VCLAMP 0 1" \
    "XFINGER VDD GATE LEVEL 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1" \
    "Ifinger LEVEL 0 12.5n" \
    "Vdd VDD 0 1.2" \
    ".options gmin=1e-15" \
    ".control" \
    "set numdgt = 6" \
    "op" \
    "let replica_v = v(R)" \
    "let vclamp_v = v(VCLAMP)" \
    "let clamp_level_v = v(LEVEL)" \
    "print replica_v vclamp_v clamp_level_v" \
    ".endc" \
    ".end"] \n]
close $handle
puts "running the three lone devices at tt"
flush stdout
lassign [test::run ngspice -b $folder/deck.sp] code devices
if {$code} {puts "ngspice exited with $code on the lone devices"}

# Run the bench at tt on the extracted cells
set folder [file join $test::root build tests signoff_clamp]
file delete -force $folder
puts "running signoff sim clamp at tt on the extracted cells"
flush stdout
lassign [test::run signoff sim signoff/stretcher.toml clamp --corner tt --out $folder] code sim
if {$code} {puts "signoff sim exited with $code"}

# Compare the level and VCLAMP, and print both with their difference
foreach name {clamp_level_v vclamp_v} {
    set extracted ""
    regexp -line "^clamp tt: .*\\y$name=(\[^,\\s\]+)" $sim -> extracted
    set lone [test::figure $devices $name]
    if {[string is double -strict $extracted] && [string is double -strict $lone]} {
        puts [format "%s at tt: extracted cells %.5f V, lone devices %.5f V, difference %.2f mV" \
            $name $extracted $lone [expr {1000 * ($extracted - $lone)}]]
    }
    test::case ${name}_lone_devices_tt {
        expr {[string is double -strict $lone] && [test::near $extracted $lone 0.015]
            ? 1 : "extracted $extracted against $lone from the lone devices"}
    }
}

test::done
