# Mirror test cell

set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {common guard_ring mirror} {
    source [file join $root hausmag $file.tcl]
}
set out [file join $root build]
file mkdir $out/mag $out/gds

# Draw the 1:1:4 mirror of the stretcher's sinks
set cell [hausmag::mirror -cell hm_mirror -device nfet_01v8_lvt -w 2 -l 20 -series 7 \
    -units {IBIAS 1 ST 1 F 4} -diode IBIAS -dummies 1 -source VSS]
puts "hm_mirror rows: [dict get $cell order]"
puts "hm_mirror bbox: [dict get $cell bbox]"

# Save the cells and the GDS
cd $out/mag
foreach name {hm_mirror_ring hm_mirror_row hm_mirror} {
    load $name
    save $name
}
gds write $out/gds/hm_mirror.gds
quit -noprompt
