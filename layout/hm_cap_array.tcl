# MIM array test cell

set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {common guard_ring cap_array} {
    source [file join $root hausmag $file.tcl]
}
set out [file join $root build]
file mkdir $out/mag $out/gds

# Draw the stretcher's C_f and C_st around one centroid
set cell [hausmag::cap_array -cell hm_cap_array -w 22.21 -l 22.21 \
    -map {{D ST D} {ST F ST} {D ST D}} -source VSS]
puts "hm_cap_array rows: [dict get $cell map]"
puts "hm_cap_array bbox: [dict get $cell bbox]"

# Save the cells and the GDS
load hm_cap_array
cd $out/mag
writeall force hm_cap_array hm_cap_array_ring hm_cap_array_unit
gds write $out/gds/hm_cap_array.gds
quit -noprompt
