# Schematic netlisting

source [file join [file dirname [info script]] lib.tcl]
cd $test::root
set folder [file join [pwd] build tests netlist]
file delete -force $folder

# Netlist a cell and return its text, empty when netlisting fails
proc netlist {cell} {
    global folder
    puts "netlisting $cell"
    flush stdout
    lassign [test::run bash xschem/netlist.sh $cell $folder] code output
    if {$code} {return ""}
    set handle [open $folder/$cell.spice]
    set text [read $handle]
    close $handle
    return $text
}

# The mirror netlists with its ports in order and one line per unit
set text [netlist hm_mirror]
test::case netlist_mirror_ports {
    regexp -line {^\.subckt hm_mirror IBIAS ST F VSS$} $text
}
test::case netlist_mirror_units {
    set units [regexp -all -line {^X\S+ .* hm_mirror_unit$} $text]
    expr {$units == 8 ? 1 : $units}
}
test::case netlist_unit_devices {
    set devices [regexp -all -line {^XM\d .*sky130_fd_pr__nfet_01v8_lvt L=20 W=2 } $text]
    expr {$devices == 7 ? 1 : $devices}
}

# The switched cell netlists with its ports in order and its seven devices
set text [netlist hm_switch]
test::case netlist_switch_ports {
    regexp -line {^\.subckt hm_switch CAP SINK EN EN_B VCLAMP VDD VSS$} $text
}
test::case netlist_switch_devices {
    set devices [regexp -all -line {^XM(?!clamp)\S+ .*sky130_fd_pr__nfet_01v8_lvt } $text]
    set clamps [regexp -all -line {^XMclamp\d VDD VCLAMP SINK VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 } $text]
    set dummies [regexp -all -line {^XMdummy CAP EN_B CAP VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 } $text]
    expr {$devices == 3 && $clamps == 4 && $dummies == 1 ? 1 : "$devices devices, $clamps clamps, $dummies dummies"}
}

# The clamp bias netlists with its ports in order: the long replica, the
# sixteen diode fingers and the four CB units, all of the low threshold device
set text [netlist hm_clamp_bias]
test::case netlist_clamp_bias_ports {
    regexp -line {^\.subckt hm_clamp_bias VCLAMP CB VDD VSS$} $text
}
test::case netlist_clamp_bias_devices {
    set replica [regexp -all -line {^XMR[AB] \S+ VDD \S+ VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=0.42 } $text]
    set diode [regexp -all -line {^XMFP\S* VCLAMP VCLAMP R VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 } $text]
    set sinks [regexp -all -line {^XMS\d R CB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 } $text]
    set other [regexp -all -line {^X\S+ .*sky130_fd_pr__(?!nfet_01v8_lvt )} $text]
    expr {$replica == 2 && $diode == 16 && $sinks == 4 && $other == 0 ? 1 : "$replica $diode $sinks $other"}
}

# The MIM array netlists with its ports in order, one line per unit and the dummies on VSS
set text [netlist hm_cap_array]
test::case netlist_cap_array_ports {
    regexp -line {^\.subckt hm_cap_array F ST VSS$} $text
}
test::case netlist_cap_array_units {
    set units {}
    foreach {- top} [regexp -all -inline -line {^XC\S+ (\S+) VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 } $text] {
        lappend units $top
    }
    set units [lsort $units]
    expr {$units eq {F ST ST ST ST VSS VSS VSS VSS} ? 1 : $units}
}

# The precharge switches netlist with their ports in order: one F unit and
# four ST units, each a switch with an injection dummy of half its length on
# the node, and both devices of the end rows on VDD
set text [netlist hm_precharge]
test::case netlist_precharge_ports {
    regexp -line {^\.subckt hm_precharge F ST PRE_B PRE VDD$} $text
}
test::case netlist_precharge_switches {
    set nets {}
    foreach {- drain gate} [regexp -all -inline -line \
            {^XM\S+ (\S+) (\S+) VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.75 } $text] {
        lappend nets $drain/$gate
    }
    set nets [lsort $nets]
    expr {$nets eq {F/PRE_B ST/PRE_B ST/PRE_B ST/PRE_B ST/PRE_B VDD/VDD VDD/VDD} ? 1 : $nets}
}
test::case netlist_precharge_dummies {
    set nets {}
    foreach {- drain gate source} [regexp -all -inline -line \
            {^XM\S+ (\S+) (\S+) (\S+) VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=0.75 } $text] {
        lappend nets $drain/$gate/$source
    }
    set nets [lsort $nets]
    expr {$nets eq {F/PRE/F ST/PRE/ST ST/PRE/ST ST/PRE/ST ST/PRE/ST VDD/VDD/VDD VDD/VDD/VDD} ? 1 : $nets}
}
test::case netlist_precharge_nothing_else {
    set devices [regexp -all -line {^XM\S+ } $text]
    expr {$devices == 14 ? 1 : $devices}
}

# A missing schematic and a missing argument must fail
lassign [test::run bash xschem/netlist.sh nokit_cell $folder] code output
test::case netlist_missing_schematic {expr {$code != 0 && [string match "*no schematic*" $output]}}
lassign [test::run bash xschem/netlist.sh hm_mirror] code output
test::case netlist_missing_argument {expr {$code != 0}}

test::done
