# Switched cell cases, run inside Magic

source [file join [file dirname [info script]] magic_lib.tcl]
generators guard_ring switched_cell

set scratch [scratch_folder hausmag_switch]
load scratch -silent

# The I_f cell has four clamp fingers and one slice. The I_st cell, drawn
# with a wider and longer switch, has one clamp finger and four slices, and
# its dump switch is as wide as the four main fingers together.
foreach {name options w l clamp slices} {
    if {-units 4 -cap_slices 1} 0.84 0.35 4 1
    ist {-units 1 -cap_slices 4 -w 1.2 -l 0.5} 1.2 0.5 1 4
} {
    set cell [hausmag::switched_cell -cell sw_$name {*}$options]
    set found [devices sw_$name $scratch]
    set half [expr {$w / 2.0}]
    foreach {part key expected} [list \
        clamp_fingers {VCLAMP SINK VDD 1 1} $clamp \
        main_fingers [list EN CAP SINK $w $l] $slices \
        dummy_half_width [list EN_B CAP CAP $half $l] $slices \
        dump_fingers [list EN_B SINK VDD $w $l] $slices] {
        report ${name}_$part [expr {[count $found $key] == $expected}] $found
    }
    report ${name}_nothing_else [expr {[dict size $found] == 4}] $found
    report ${name}_clamp_lvt [expr {[model_count sw_$name $scratch nfet_01v8_lvt VCLAMP] == $clamp
        && [model_count sw_$name $scratch nfet_01v8 VCLAMP] == 0
        && [dict get $cell fingers clamp model] eq "nfet_01v8_lvt"}] [dict get $cell fingers clamp]
    report ${name}_reported [expr {[dict get $cell fingers dummy w] == $half
        && [dict get $cell fingers main count] == $slices
        && [dict get $cell fingers clamp count] == $clamp}] [dict get $cell fingers]
    report ${name}_ports [expr {[lsort [dict keys [dict get $cell ports]]] eq {CAP EN EN_B SINK VCLAMP VDD VSS}}] \
        [dict keys [dict get $cell ports]]
}

# The clamp model named outright draws the same cell as the default
set named [hausmag::switched_cell -cell sw_named -units 4 -cap_slices 1 -clamp_model nfet_01v8_lvt]
set default [hausmag::switched_cell -cell sw_default -units 4 -cap_slices 1]
devices sw_named $scratch
report named_clamp_same [expr {[dict get $named bbox] eq [dict get $default bbox]
    && [model_count sw_named $scratch nfet_01v8_lvt VCLAMP] == 4}] [dict get $named bbox]

# Refusals, none of which may leave a cell
foreach {name phrase options} {
    width "below 0.84 um" {-w 0.83}
    width_grid "not a multiple of 0.01 um" {-w 0.845}
    width_garbled "positive number" {-w 0.84um}
    length "least length" {-l 0.34}
    slices_garbled "whole number" {-cap_slices four}
    slices_zero "whole number" {-cap_slices 0}
    units_fraction "whole number" {-units 1.5}
    unknown_option "unknown option" {-slices 4}
    ring_spacing "below the kit's diffusion to tap rule" {-spacing 0.2}
    clamp_model "must be nfet_01v8_lvt" {-clamp_model nokit}
    clamp_regular "must be nfet_01v8_lvt" {-clamp_model nfet_01v8}
} {
    refused switch_$name switch_$name $phrase [list hausmag::switched_cell -cell switch_$name {*}$options]
}
refused switch_no_cell switch_ "-cell is required" {hausmag::switched_cell -units 4}

finish
