# Write the input pair variants that the bench tests simulate

set here [file dirname [info script]]

# One device per line: drain, gate, width and length
proc variant {name devices {extra {}}} {
    global here
    set lines [list "* Input pair variant $name, written by pair_variants.tcl" \
        ".subckt hm_pair GA GB DA DB S VSS"]
    set i 0
    foreach {drain gate w l} $devices {
        incr i
        lappend lines "X$i $drain $gate S VSS sky130_fd_pr__nfet_01v8_lvt w=$w l=$l"
    }
    lappend lines {*}$extra ".ends"
    set handle [open [file join $here pair_$name.spice] w]
    puts $handle [join $lines \n]
    close $handle
}

# Write the matched, swapped, past and inside pairs
variant matched {DA GA 3.1 3.5 DB GB 3.1 3.5 DB GB 3.1 3.5 DA GA 3.1 3.5}
variant swapped {DA GA 4.05 3.5 DB GB 3.1 3.5 DB GB 3.1 3.5 DA GA 4.05 3.5}
variant past {DA GA 3.1 3.5 DB GB 4.3 3.5 DB GB 4.3 3.5 DA GA 3.1 3.5}
variant inside {DA GA 3.1 3.5 DB GB 4.25 3.5 DB GB 4.25 3.5 DA GA 3.1 3.5}

# Write a pair in deep weak inversion, two equal fingers for A and three for B
variant weak {DA GA 10 1 DB GB 10 1 DB GB 10 1 DA GA 10 1 DB GB 10 1}

# Leave B's drain open, so that the drain currents never cross
variant uncrossed {DA GA 3.1 3.5 DA GB 4.05 3.5} {"Rdb DB VSS 1G"}

# Cut a device line short
variant garbled {DA GA 3.1 3.5 DB GB 4.05}
