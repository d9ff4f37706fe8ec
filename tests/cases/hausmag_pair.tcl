# Input pair cases, run inside Magic

source [file join [file dirname [info script]] magic_lib.tcl]
generators guard_ring pair

set scratch [scratch_folder hausmag_pair]
load scratch -silent

# Check the default pattern's order, centroids, widths and ports
set pair [hausmag::pair -cell pair_default -ratio 1.3065]
set order [dict get $pair order]
report pair_default_order [expr {$order eq {DUMMY A B B A DUMMY}}] $order
set centroids [dict get $pair centroids]
report pair_default_centroids [expr {[dict get $centroids A] == 1.5 && [dict get $centroids B] == 1.5}] $centroids
set widths [dict get $pair widths]
report pair_drawn_widths [expr {$widths eq {A 3.10 B 4.05}}] $widths
set ports [lsort [dict keys [dict get $pair ports]]]
report pair_ports [expr {$ports eq {DA DB GA GB S VSS}}] $ports

# Check a pattern that is not common-centroid, with two dummies at each end
set pair [hausmag::pair -cell pair_split -w 1 -l 0.5 -pattern AABB -ratio 1.5 -dummies 2]
set order [dict get $pair order]
report pair_split_order [expr {$order eq {DUMMY DUMMY A A B B DUMMY DUMMY}}] $order
set centroids [dict get $pair centroids]
report pair_split_centroids [expr {[dict get $centroids A] == 0.5 && [dict get $centroids B] == 2.5}] $centroids
set widths [dict get $pair widths]
report pair_split_widths [expr {$widths eq {A 1.00 B 1.50}}] $widths

# Round a width that falls between grid points
set pair [hausmag::pair -cell pair_rounded -w 3.1 -ratio 1.3016]
set widths [dict get $pair widths]
report pair_rounded_widths [expr {$widths eq {A 3.10 B 4.03}}] $widths

# Place load fingers outside A and B, tied S to S with their gates on GB
set pair [hausmag::pair -cell pair_loaded -pattern LLABBALL -ratio 1.3065 -load_w 4.6]
set order [dict get $pair order]
report pair_loaded_order [expr {$order eq {DUMMY L L A B B A L L DUMMY}}] $order
set centroids [dict get $pair centroids]
report pair_loaded_centroids [expr {$centroids eq {A 3.5 B 3.5 L 3.5}}] $centroids
set widths [dict get $pair widths]
report pair_loaded_widths [expr {$widths eq {A 3.10 B 4.05 L 4.60}}] $widths
set ports [lsort [dict keys [dict get $pair ports]]]
report pair_loaded_ports [expr {$ports eq {DA DB GA GB S VSS}}] $ports
set found [devices pair_loaded $scratch]
foreach {part key expected} {
    load_fingers {GB S S 4.6 3.5} 4
    a_fingers {GA DA S 3.1 3.5} 2
    b_fingers {GB DB S 4.05 3.5} 2
    dummies {VSS VSS VSS 4.6 3.5} 2
} {
    report pair_loaded_$part [expr {[count $found $key] == $expected}] $found
}
report pair_loaded_nothing_else [expr {[dict size $found] == 4}] $found

# Give the dummies at each end the width of the finger beside them
set rows [hausmag::pair_rows LABBA 2 {A 3.10 B 4.05 L 4.60}]
set expected [list {DUMMY 4.60 L} {DUMMY 4.60 L} {L 4.60 L} {A 3.10 A} {B 4.05 B} {B 4.05 B} \
    {A 3.10 A} {DUMMY 3.10 A} {DUMMY 3.10 A}]
report pair_rows_end_widths [expr {$rows eq $expected}] $rows
set pair [hausmag::pair -cell pair_lopsided -pattern LABBA -ratio 1.3065 -load_w 4.6]
set centroids [dict get $pair centroids]
report pair_lopsided_centroids [expr {$centroids eq {A 2.5 B 2.5 L 0.0}}] $centroids

# Accept the least load width, and draw it and the least A width clean
set pair [hausmag::pair -cell pair_load_least -pattern LABBAL -w 0.5 -l 0.5 -load_w 0.42]
set widths [dict get $pair widths]
report pair_load_least_width [expr {[dict get $widths L] eq "0.42"}] $widths
set errors [drc_errors pair_load_least]
report pair_load_least_drc [expr {$errors == 0}] "$errors DRC errors"
hausmag::pair -cell pair_least -w 0.42 -l 0.5
set errors [drc_errors pair_least]
report pair_least_drc [expr {$errors == 0}] "$errors DRC errors"
set errors [drc_errors pair_loaded]
report pair_loaded_drc [expr {$errors == 0}] "$errors DRC errors"

# Refuse bad options, leaving no cell
foreach {name phrase options} {
    pair_letter "only the letters A, B and L" {-pattern ABCA}
    pair_empty "is empty" {-pattern ""}
    pair_without_a "no finger of A" {-pattern BB}
    pair_without_b "no finger of B" {-pattern AA}
    pair_width "least width" {-w 0.41}
    pair_width_b "B's width" {-w 0.5 -ratio 0.8}
    pair_width_grid "0.01 um width grid" {-w 3.105}
    pair_length "least length" {-l 0.34}
    pair_ratio_garbled "positive number" {-ratio 1.3x}
    pair_ratio_zero "positive number" {-ratio 0}
    pair_ratio_negative "positive number" {-ratio -1.3}
    pair_dummies "whole number" {-dummies one}
    pair_unknown_option "unknown option" {-fingers 4}
    pair_load_missing "no -load_w" {-pattern LABBAL}
    pair_load_zero "no -load_w" {-pattern LABBAL -load_w 0}
    pair_load_width "least width" {-pattern LABBAL -load_w 0.41}
    pair_load_grid "0.01 um width grid" {-pattern LABBAL -load_w 0.425}
    pair_load_unused "no L finger" {-pattern ABBA -load_w 4.6}
    pair_load_garbled "zero or more" {-pattern LABBAL -load_w 4.6um}
    pair_load_negative "zero or more" {-pattern LABBAL -load_w -4.6}
    pair_load_only "no finger of A" {-pattern LL -load_w 4.6}
} {
    refused $name $name $phrase [list hausmag::pair -cell $name {*}$options]
}
refused pair_cell_missing pair_n "-cell is required" {
    hausmag::pair -w 3.1
}

# Remove the drawn rows again when the ring refuses
refused pair_ring_spacing pair_o "below the kit's diffusion to tap rule" {
    hausmag::pair -cell pair_o -spacing 0.2
}

finish
