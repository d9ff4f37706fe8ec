# Switched cell test cell

set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {common guard_ring switched_cell} {
    source [file join $root hausmag $file.tcl]
}
set out [file join $root build]
file mkdir $out/mag $out/gds

# Draw the I_f cell: four units of current, one slice on the capacitor
set cell [hausmag::switched_cell -cell hm_switch -w 0.84 -l 0.35 -cap_slices 1 -units 4]
puts "hm_switch fingers: [dict get $cell fingers]"
puts "hm_switch bbox: [dict get $cell bbox]"

# Save the cells and the GDS
cd $out/mag
foreach name {hm_switch_ring hm_switch_main hm_switch_dummy hm_switch_dump hm_switch_clamp hm_switch} {
    load $name
    save $name
}
gds write $out/gds/hm_switch.gds
quit -noprompt
