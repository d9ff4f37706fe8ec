# Precharge switch cell

set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {common guard_ring precharge} {
    source [file join $root hausmag $file.tcl]
}
set out [file join $root build]
file mkdir $out/mag $out/gds

# Draw one switch and its injection dummy per capacitor unit: F in the
# middle, two ST units either side
set cell [hausmag::precharge -cell hm_precharge -w 0.75 -l 20 -dummy_l 10]
puts "hm_precharge rows: [dict get $cell order]"
puts "hm_precharge bbox: [dict get $cell bbox]"
dict for {net pad} [dict get $cell ports] {
    puts "hm_precharge port $net: $pad"
}

# Save the cells and the GDS
cd $out/mag
load hm_precharge
writeall force
gds write $out/gds/hm_precharge.gds
quit -noprompt
