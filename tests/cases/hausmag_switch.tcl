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
    report ${name}_clamp_regular [expr {[model_count sw_$name $scratch nfet_01v8 VCLAMP] == $clamp
        && [model_count sw_$name $scratch nfet_01v8_lvt VCLAMP] == 0
        && [dict get $cell fingers clamp model] eq "nfet_01v8"}] [dict get $cell fingers clamp]
    report ${name}_reported [expr {[dict get $cell fingers dummy w] == $half
        && [dict get $cell fingers main count] == $slices
        && [dict get $cell fingers clamp count] == $clamp}] [dict get $cell fingers]
    report ${name}_ports [expr {[lsort [dict keys [dict get $cell ports]]] eq {CAP EN EN_B SINK VCLAMP VDD VSS}}] \
        [dict keys [dict get $cell ports]]
}

# A low threshold clamp, as the first build drew it, stands 0.3 um from the
# dump switch instead of 1 um, so the cell is 0.7 um narrower
set lvt [hausmag::switched_cell -cell sw_lvt -units 4 -cap_slices 1 -clamp_model nfet_01v8_lvt]
set found [devices sw_lvt $scratch]
set regular [hausmag::switched_cell -cell sw_regular -units 4 -cap_slices 1]
set narrower [expr {([lindex [dict get $regular bbox] 2] - [lindex [dict get $regular bbox] 0])
    - ([lindex [dict get $lvt bbox] 2] - [lindex [dict get $lvt bbox] 0])}]
report lvt_clamp_fingers [expr {[model_count sw_lvt $scratch nfet_01v8_lvt VCLAMP] == 4
    && [count $found {VCLAMP SINK VDD 1 1}] == 4}] $found
report lvt_narrower [expr {abs($narrower - 0.7) < 1e-6}] $narrower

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
    clamp_model "must be nfet_01v8 or nfet_01v8_lvt" {-clamp_model nokit}
} {
    refused switch_$name switch_$name $phrase [list hausmag::switched_cell -cell switch_$name {*}$options]
}
refused switch_no_cell switch_ "-cell is required" {hausmag::switched_cell -units 4}

finish
