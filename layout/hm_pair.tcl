# Input pair test cell

set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {common guard_ring pair} {
    source [file join $root hausmag $file.tcl]
}
set out [file join $root build]
file mkdir $out/mag $out/gds

# Draw the comparator's input pair, B wider by the drawn offset's ratio
set cell [hausmag::pair -cell hm_pair -w 3.1 -l 3.5 -pattern ABBA -ratio 1.3065 -dummies 1]
puts "hm_pair rows: [dict get $cell order]"
puts "hm_pair widths: [dict get $cell widths]"
puts "hm_pair bbox: [dict get $cell bbox]"

# Save the cells and the GDS
load hm_pair
cd $out/mag
writeall force
gds write $out/gds/hm_pair.gds
quit -noprompt
