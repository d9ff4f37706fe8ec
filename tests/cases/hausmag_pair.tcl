# Input pair cases, run inside Magic

source [file join [file dirname [info script]] magic_lib.tcl]
generators guard_ring pair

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

# Refuse bad options, leaving no cell
foreach {name phrase options} {
    pair_letter "only the letters A and B" {-pattern ABCA}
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
