# Schematic netlisting

source [file join [file dirname [info script]] lib.tcl]
cd $test::root
set folder [file join [pwd] build tests netlist]
file delete -force $folder

# The mirror netlists with its ports in order and one line per unit
puts "netlisting hm_mirror"
flush stdout
lassign [test::run bash xschem/netlist.sh hm_mirror $folder] code output
set text ""
if {$code == 0} {
    set handle [open $folder/hm_mirror.spice]
    set text [read $handle]
    close $handle
}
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

# A missing schematic and a missing argument must fail
lassign [test::run bash xschem/netlist.sh nokit_cell $folder] code output
test::case netlist_missing_schematic {expr {$code != 0 && [string match "*no schematic*" $output]}}
lassign [test::run bash xschem/netlist.sh hm_mirror] code output
test::case netlist_missing_argument {expr {$code != 0}}

test::done
