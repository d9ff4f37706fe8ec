# Precharge switch cases, run inside Magic

source [file join [file dirname [info script]] magic_lib.tcl]
generators guard_ring precharge

set scratch [scratch_folder hausmag_precharge]
load scratch -silent

# One F unit and four ST units, each a switch with its injection dummy on
# the node, and both devices of the end rows tied off
set cell [hausmag::precharge -cell pre_plain -w 0.75 -l 20 -dummy_l 10]
set found [devices pre_plain $scratch]
foreach {part key expected} {
    f_unit {PRE_B F VDD 0.75 20} 1
    f_dummy {PRE F F 0.75 10} 1
    st_units {PRE_B ST VDD 0.75 20} 4
    st_dummies {PRE ST ST 0.75 10} 4
    end_switches {VDD VDD VDD 0.75 20} 2
    end_dummies {VDD VDD VDD 0.75 10} 2
} {
    report precharge_$part [expr {[count $found $key] == $expected}] $found
}
report precharge_nothing_else [expr {[dict size $found] == 6}] $found
report precharge_order [expr {[dict get $cell order] eq {DUMMY ST ST F ST ST DUMMY}}] [dict get $cell order]
report precharge_ports [expr {[dict keys [dict get $cell ports]] eq {F ST PRE_B PRE VDD}}] \
    [dict keys [dict get $cell ports]]

# Pads of at least 0.6 by 0.6 um on metal 2, on the cell's edges
lassign [dict get $cell bbox] left - right top
set edges ok
foreach {net side} {F right ST right PRE_B left PRE top} {
    lassign [dict get $cell ports $net] x1 y1 x2 y2
    switch -- $side {
        right {set edge [expr {abs($x2 - $right) < 1e-6}]}
        left {set edge [expr {abs($x1 - $left) < 1e-6}]}
        top {set edge [expr {abs($y2 - $top) < 1e-6}]}
    }
    if {!$edge || $x2 - $x1 < 0.6 - 1e-6 || $y2 - $y1 < 0.6 - 1e-6} {lappend edges $net}
}
report precharge_pads_on_edges [expr {$edges eq "ok"}] $edges

# Default the dummy to half the switch, an odd 0.01 um rounded up
hausmag::precharge -cell pre_half -l 8.01
set found [devices pre_half $scratch]
report precharge_dummy_default [expr {[count $found {PRE F F 0.75 4.01}] == 1}] $found

# Clean at the least width, at the dummy's least length and at a dummy as long as the switch
hausmag::precharge -cell pre_least -w 0.42 -l 8
hausmag::precharge -cell pre_long -w 1.5 -l 16
hausmag::precharge -cell pre_short_dummy -l 8 -dummy_l 0.35
hausmag::precharge -cell pre_full_dummy -l 8 -dummy_l 8
foreach name {pre_plain pre_half pre_least pre_long pre_short_dummy pre_full_dummy} {
    set errors [drc_errors $name]
    report ${name}_drc [expr {$errors == 0}] "$errors errors"
}

# Refusals, none of which may leave a cell
refusals precharge hausmag::precharge {
    width "least width" {-w 0.41}
    width_grid "0.01 um grid" {-w 0.755}
    width_garbled "positive number" {-w 0.75um}
    length "below 8 um" {-l 7.99}
    length_long "greatest length" {-l 20.01}
    length_garbled "positive number" {-l 20um}
    dummy_short "least length" {-dummy_l 0.34}
    dummy_long "above l" {-l 8 -dummy_l 8.01}
    dummy_grid "0.01 um grid" {-dummy_l 4.005}
    dummy_garbled "positive number" {-dummy_l 4um}
    unknown_option "unknown option" {-units 4}
    ring_spacing "below the kit's diffusion to tap rule" {-spacing 0.2}
    ring_width "too narrow" {-ring_width 0.4}
}
refused precharge_no_cell pre_ "-cell is required" {hausmag::precharge -w 0.75}

finish
