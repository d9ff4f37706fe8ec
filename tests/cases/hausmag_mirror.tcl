# Guard ring and mirror cases, run inside Magic

source [file join [file dirname [info script]] magic_lib.tcl]
generators guard_ring mirror

load scratch -silent

# Guard ring: a good ring and its boxes
set ring [hausmag::guard_ring -cell ring_ok -box {0 0 10 5} -width 0.5 -spacing 0.3]
report ring_inner_box [expr {[dict get $ring inner] eq {-0.300 -0.300 10.300 5.300}}] [dict get $ring inner]
report ring_outer_box [expr {[dict get $ring bbox] eq {-0.800 -0.800 10.800 5.800}}] [dict get $ring bbox]
report ring_port [dict exists $ring ports VSS] [dict get $ring ports]
set ring [hausmag::guard_ring -cell ring_at_rule -box {0 0 10 5} -spacing 0.27 -width 0.41]
report ring_at_rule [expr {[dict get $ring inner] eq {-0.270 -0.270 10.270 5.270}}] [dict get $ring inner]

# Guard ring: refusals
refused ring_spacing_below_rule ring_a "below the kit's diffusion to tap rule" {
    hausmag::guard_ring -cell ring_a -box {0 0 10 5} -spacing 0.265
}
refused ring_width_below_rule ring_b "too narrow" {
    hausmag::guard_ring -cell ring_b -box {0 0 10 5} -width 0.405
}
refused ring_kind ring_c "must be ptap or ntap" {
    hausmag::guard_ring -cell ring_c -box {0 0 10 5} -kind nokind
}
refused ring_box_garbled ring_d "non-number" {
    hausmag::guard_ring -cell ring_d -box {0 0 ten 5}
}
refused ring_box_missing ring_e "needs x1 y1 x2 y2" {
    hausmag::guard_ring -cell ring_e
}
refused ring_box_inverted ring_f "empty or inverted" {
    hausmag::guard_ring -cell ring_f -box {10 0 0 5}
}
refused ring_unknown_option ring_g "unknown option" {
    hausmag::guard_ring -cell ring_g -box {0 0 10 5} -spaceing 0.3
}
refused ring_spacing_garbled ring_h "positive number" {
    hausmag::guard_ring -cell ring_h -box {0 0 10 5} -spacing 0.3x
}

# Mirror: row order, common-centroid for the outputs
set order [hausmag::mirror_order {IBIAS 1 ST 1 F 4} IBIAS 1]
report mirror_order [expr {$order eq {DUMMY IBIAS F F ST F F DUMMY}}] $order
set order [hausmag::mirror_order {IBIAS 1 F 4 ST 1} IBIAS 2]
report mirror_order_keys_swapped [expr {$order eq {DUMMY DUMMY IBIAS F F ST F F DUMMY DUMMY}}] $order

# Mirror: refusals, none of which may leave a cell
refused mirror_device mirror_a "not supported" {
    hausmag::mirror -cell mirror_a -device nokit_nfet
}
refused mirror_device_pfet mirror_a2 "not supported" {
    hausmag::mirror -cell mirror_a2 -device nokit_pfet
}
refused mirror_width mirror_b "least width" {
    hausmag::mirror -cell mirror_b -w 0.41
}
refused mirror_length_short mirror_c "least length" {
    hausmag::mirror -cell mirror_c -l 0.34
}
refused mirror_length_long mirror_d "greatest length" {
    hausmag::mirror -cell mirror_d -l 20.5
}
refused mirror_series mirror_e "whole number" {
    hausmag::mirror -cell mirror_e -series 0
}
refused mirror_units_garbled mirror_f "unit count" {
    hausmag::mirror -cell mirror_f -units {IBIAS 1 ST one}
}
refused mirror_diode mirror_g "not one of the units" {
    hausmag::mirror -cell mirror_g -diode REF
}
refused mirror_ring_spacing mirror_h "below the kit's diffusion to tap rule" {
    hausmag::mirror -cell mirror_h -spacing 0.2
}
report mirror_ring_spacing_no_parts [expr {[lsearch -glob [cellname list allcells] mirror_h*] < 0}] \
    [cellname list allcells]
refused mirror_pmos_ring_spacing mirror_i "below the kit's diffusion to tap rule" {
    hausmag::mirror -cell mirror_i -device pfet_01v8_lvt -spacing 0.2
}

# Mirror: refusals of -gates
foreach {name phrase gates} {
    mirror_gates_unit "not one of the units" {REF IBIAS}
    mirror_gates_net "gate net 'REF' of F is not one of the units" {F REF}
    mirror_gates_diode "cannot be moved" {IBIAS ST}
    mirror_gates_odd "must map unit names to gate nets" {F ST IBIAS}
    mirror_gates_unbalanced "must map unit names to gate nets" "F \{ST"
} {
    refused $name $name $phrase [list hausmag::mirror -cell $name -gates $gates]
}

# Name the paint layers under a box of a cell, then return to the scratch cell
proc layers_at {cell x1 y1 x2 y2} {
    load $cell -silent
    select clear
    box [hausmag::snap $x1]um [hausmag::snap $y1]um [hausmag::snap $x2]um [hausmag::snap $y2]um
    select area
    set layers [lindex [what -list] 0]
    select clear
    load scratch -silent
    return $layers
}

# Name every paint layer of a cell
proc cell_layers {cell} {
    load $cell -silent
    select top cell
    select area
    set layers [lindex [what -list] 0]
    select clear
    load scratch -silent
    return $layers
}

# Mirror: a PMOS mirror sits in an ntap ring on VDD, its rows in one well
set pmos [hausmag::mirror -cell pmos -device pfet_01v8_lvt -w 0.42 -l 1 -series 2 \
    -units {PB 1 OUT 2} -diode PB]
set ports [lsort [dict keys [dict get $pmos ports]]]
report mirror_pmos_ports [expr {$ports eq {OUT PB VDD}}] $ports
set layers [cell_layers pmos_ring]
report mirror_pmos_ring_ntap [expr {"nsubdiff" in $layers && "nwell" in $layers && "psubdiff" ni $layers}] $layers
set layers [cell_layers pmos_row]
report mirror_pmos_row_device [expr {"pmoslvt" in $layers && "nmoslvt" ni $layers}] $layers
set pmos [hausmag::mirror -cell pmos_vpwr -device pfet_01v8_lvt -w 0.42 -l 1 -series 2 \
    -units {PB 1 OUT 2} -diode PB -source VPWR]
set ports [lsort [dict keys [dict get $pmos ports]]]
report mirror_pmos_source_given [expr {$ports eq {OUT PB VPWR}}] $ports

# Mirror: an NMOS mirror keeps its ptap ring on VSS
set nmos [hausmag::mirror -cell nmos -w 0.42 -l 1 -series 1 -units {R 1 S 1} -diode R]
set ports [lsort [dict keys [dict get $nmos ports]]]
report mirror_nmos_ports [expr {$ports eq {R S VSS}}] $ports
set layers [cell_layers nmos_ring]
report mirror_nmos_ring_ptap [expr {"psubdiff" in $layers && "nwell" ni $layers}] $layers

# Mirror: a gain device whose gate sits on OUT1, contacted on that bar alone
set load [hausmag::mirror -cell load -w 0.42 -l 20 -series 1 \
    -units {LD 1 OUT1 1 OUT2 1} -diode LD -gates {OUT2 OUT1}]
set ports [lsort [dict keys [dict get $load ports]]]
report mirror_gates_ports [expr {$ports eq {LD OUT1 OUT2 VSS}}] $ports
set gates [dict get $load gates]
report mirror_gates_map [expr {$gates eq {LD LD OUT1 LD OUT2 OUT1}}] $gates

# Probe the OUT2 row's gate strap, rows 1.42 um apart and the strap 0.37 um up
set row [lsearch -exact [dict get $load order] OUT2]
set y [expr {$row * 1.42 + 0.37}]
set contacts {}
foreach net {LD OUT1 OUT2} {
    lassign [dict get $load ports $net] x1 - x2 -
    set x [expr {($x1 + $x2) / 2.0}]
    set layers [layers_at load [expr {$x - 0.02}] [expr {$y - 0.02}] [expr {$x + 0.02}] [expr {$y + 0.02}]]
    lappend contacts $net [expr {"viali" in $layers}]
}
report mirror_gates_contact [expr {$contacts eq {LD 0 OUT1 1 OUT2 0}}] $contacts

# Mirror: the diode named with its own bar is not a move
set kept [hausmag::mirror -cell kept -w 0.42 -l 1 -series 1 -units {R 1 S 1} -diode R -gates {R R}]
report mirror_gates_diode_kept [expr {[dict get $kept gates] eq {R R S R}}] [dict get $kept gates]

finish
