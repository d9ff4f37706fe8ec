# Write the mirror variants that the bench tests simulate

set here [file dirname [info script]]

# One unit per line: drain net and device width
proc variant {name units} {
    global here
    set lines [list "* Mirror variant $name, written by mirror_variants.tcl" \
        ".subckt hm_mirror IBIAS ST F VSS"]
    set i 0
    foreach {drain w} $units {
        incr i
        set gate IBIAS
        lappend lines "X$i $drain $gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=$w l=20"
    }
    lappend lines ".ends"
    set handle [open [file join $here mirror_$name.spice] w]
    puts $handle [join $lines \n]
    close $handle
}

variant ratio4 {IBIAS 2 ST 2 F 2 F 2 F 2 F 2}
variant ratio5 {IBIAS 2 ST 2 F 2 F 2 F 2 F 2 F 2}
variant ratio3 {IBIAS 2 ST 2 F 2 F 2 F 2}
variant swapped {IBIAS 2 F 2 ST 2 ST 2 ST 2 ST 2}
variant ratio4p05 {IBIAS 2 ST 2 F 2.025 F 2.025 F 2.025 F 2.025}
variant ratio4p03 {IBIAS 2 ST 2 F 2.015 F 2.015 F 2.015 F 2.015}

# A mirror whose outputs hang on an ideal buffer of the diode's gate, so an
# output that leaves saturation cannot disturb the reference
set handle [open [file join $here mirror_buffered.spice] w]
puts $handle [join {
    "* Mirror variant buffered, written by mirror_variants.tcl"
    ".subckt hm_mirror IBIAS ST F VSS"
    "X1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=20"
    "Ebuffer G VSS IBIAS VSS 1"
    "X2 ST G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=20"
    "X3 F G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20"
    ".ends"
} \n]
close $handle
