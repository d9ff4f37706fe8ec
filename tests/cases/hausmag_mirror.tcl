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

finish
