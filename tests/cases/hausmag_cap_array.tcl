# MIM array cases, run inside Magic

source [file join [file dirname [info script]] magic_lib.tcl]
generators guard_ring cap_array

load scratch -silent
set stretcher {{D ST D} {ST F ST} {D ST D}}

# Compare two points within a nanometre
proc same_point {a b} {
    expr {abs([lindex $a 0] - [lindex $b 0]) < 1e-6 && abs([lindex $a 1] - [lindex $b 1]) < 1e-6}
}

# Placement: the first row on top, one pitch apart
set places [hausmag::cap_array_places $stretcher 22.21 22.21]
set found {}
foreach place $places {
    lappend found [dict get $place net]@[dict get $place column],[dict get $place row]
}
report cap_places_map [expr {$found eq {D@0,2 ST@1,2 D@2,2 ST@0,1 F@1,1 ST@2,1 D@0,0 ST@1,0 D@2,0}}] $found
set centre [lindex $places 4]
report cap_places_pitch [same_point [list [dict get $centre x] [dict get $centre y]] {26.07 24.61}] $centre

# The default side is the sizing script's 1 pF side on the 5 nm grid
set sizing [exec tclsh [file join $root sizing stretcher.tcl] -no_sim -gm_id 16.27]
regexp -line {^mim_side_um = (\S+)$} $sizing -> side
report cap_default_side [expr {[info exists side] && [hausmag::snap $side] == $hausmag::cap_side}] \
    "sizing [expr {[info exists side] ? $side : {none}}], generator $hausmag::cap_side"

# Centroids of F and ST coincide for the stretcher's map and for one row
set f [hausmag::cap_array_centroid $places F]
set st [hausmag::cap_array_centroid $places ST]
report cap_centroids_equal [same_point $f $st] "F $f, ST $st"
set row [hausmag::cap_array_places {{ST F ST}} 22.21 22.21]
set f [hausmag::cap_array_centroid $row F]
set st [hausmag::cap_array_centroid $row ST]
report cap_centroids_one_row [same_point $f $st] "F $f, ST $st"

# Centroids that differ read apart, in both orders of the row
set f [hausmag::cap_array_centroid [hausmag::cap_array_places {{F ST ST}} 10 10] F]
set st [hausmag::cap_array_centroid [hausmag::cap_array_places {{F ST ST}} 10 10] ST]
report cap_centroids_apart [expr {![same_point $f $st] && [lindex $f 0] < [lindex $st 0]}] "F $f, ST $st"
set f [hausmag::cap_array_centroid [hausmag::cap_array_places {{ST ST F}} 10 10] F]
set st [hausmag::cap_array_centroid [hausmag::cap_array_places {{ST ST F}} 10 10] ST]
report cap_centroids_apart_swapped [expr {![same_point $f $st] && [lindex $f 0] > [lindex $st 0]}] "F $f, ST $st"
report cap_centroid_no_unit [catch {hausmag::cap_array_centroid $places nokit}] "no error"

# The stretcher's array: ports, parts and the drawn placement
set array [hausmag::cap_array -cell cap_ok -map $stretcher]
report cap_ports [expr {[lsort [dict keys [dict get $array ports]]] eq {F ST VSS}}] [dict get $array ports]
report cap_map_returned [expr {[dict get $array map] eq $stretcher}] [dict get $array map]
set children [cellname list children cap_ok]
report cap_parts [expr {"cap_ok_unit" in $children && "cap_ok_ring" in $children}] $children
set drawn [dict get $array units]
report cap_drawn_centroids [same_point [hausmag::cap_array_centroid $drawn F] \
    [hausmag::cap_array_centroid $drawn ST]] $drawn
lassign [dict get $array bbox] x1 y1 x2 y2
set inside 1
dict for {net box} [dict get $array ports] {
    lassign $box a b c d
    if {$a < $x1 || $b < $y1 || $c > $x2 || $d > $y2} {set inside 0}
}
report cap_ports_inside $inside "[dict get $array ports] in [dict get $array bbox]"

# A single row of small units draws too
set array [hausmag::cap_array -cell cap_row -w 5 -l 5 -map {{ST F ST}}]
report cap_one_row [expr {[lsort [dict keys [dict get $array ports]]] eq {F ST VSS}}] [dict get $array ports]

# Refusals, none of which may leave a cell or a part of one
set index 0
foreach {name phrase options} {
    cap_width_below_kit     "outside the kit's 2 to 30 um"          {-w 1.995}
    cap_length_above_kit    "outside the kit's 2 to 30 um"          {-l 30.005}
    cap_width_off_grid      "off the 5 nm grid"                     {-w 22.212}
    cap_width_garbled       "positive number"                       {-w 22.2x}
    cap_rows_unequal        "equal length"                          {-map {{D ST} {ST F ST}}}
    cap_name_garbled        "not a net name"                        {-map {{D ST D} {ST F-1 ST}}}
    cap_only_dummies        "no signal net"                         {-map {{D D} {D D}}}
    cap_source_in_map       "is the source net"                     {-map {{VSS F}}}
    cap_map_empty           "list of rows"                          {-map {}}
    cap_map_unbalanced      "list of rows"                          {-map "\{D ST"}
    cap_source_garbled      "not a net name"                        {-source 1VSS}
    cap_unknown_option      "unknown option"                        {-gap 3}
    cap_walled_in           "no free channel"                       {-w 5 -l 5 -map {{F} {ST} {F}}}
    cap_walled_by_other     "walled in by C"                        {-w 5 -l 5 -map {{D D} {A D} {B C}}}
    cap_riser_crossing      "would cross the route of B"            {-w 5 -l 5 -map {{D D} {A D} {B D} {A D}}}
    cap_ring_spacing        "below the kit's diffusion to tap rule" {-spacing 0.265}
} {
    set cell cap_[incr index]
    refused $name $cell $phrase [list hausmag::cap_array -cell $cell {*}$options]
}
refused cap_cell_missing "" "-cell is required" {hausmag::cap_array -w 10}

# The ring refuses after the unit is drawn, and takes the unit with it
report cap_ring_spacing_no_unit [expr {[lsearch -exact [cellname list allcells] cap_${index}_unit] < 0}] \
    [cellname list allcells]

finish
