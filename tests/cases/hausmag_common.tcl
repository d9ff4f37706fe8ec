# Placement and via stack cases, run inside Magic

source [file join [file dirname [info script]] magic_lib.tcl]
generators guard_ring

load scratch -silent

# Read a placed instance's bounding box from Magic, in um
proc instance_box {instance} {
    select cell $instance
    set box [lmap value [box values] {format %.3f [expr {$value * 0.005}]}]
    select clear
    return $box
}

# An asymmetric child, so that every orientation lands elsewhere
load orient_child -silent
hausmag::paint_box m1 0 0 1 2
hausmag::paint_box m2 0 0 0.2 0.2
load orient_parent -silent
foreach orient {0 90 180 270 h v 90h 90v} {
    box 0 0 0 0
    getcell orient_child $orient child 0 0 parent 0 0
    set seen [instance_box [lindex [instance list self] end]]
    set expected [hausmag::orient_box $orient {0 0 1 2}]
    report orient_box_$orient [expr {$seen eq $expected}] "Magic $seen, orient_box $expected"
}

# Place a ring turned and shifted, and find its port where Magic drew it
load scratch -silent
set ring [hausmag::guard_ring -cell place_ring -box {0 0 10 4} -width 0.5 -spacing 0.3]
load place_parent -silent
set placed [hausmag::place_at $ring 270 3 4]
set bbox [dict get $placed bbox]
report place_at_corner [expr {[lrange $bbox 0 1] eq {3.000 4.000}}] $bbox
set seen [instance_box [lindex [instance list self] end]]
report place_at_magic_box [expr {$seen eq $bbox}] "Magic $seen, place_at $bbox"
set port [dict get $placed ports VSS]
report place_at_port [expr {$port eq {8.100 4.000 8.600 15.600}}] $port

# Find a placed port's metal where place_at says it is, in every orientation,
# on a flattened copy, since an area selection holds the edit cell's paint only
set child [dict create cell orient_child bbox {0 0 1 2} ports {P {0 0 0.2 0.2}}]
foreach orient {0 90 180 270 h v 90h 90v} {
    load port_parent_$orient -silent
    set placed [hausmag::place_at $child $orient 3 4]
    flatten port_flat_$orient
    load port_flat_$orient -silent
    lassign [dict get $placed ports P] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    box [expr {$x - 0.01}]um [expr {$y - 0.01}]um [expr {$x + 0.01}]um [expr {$y + 0.01}]um
    select area
    set types [lindex [what -list] 0]
    select clear
    report place_at_port_$orient [expr {"metal2" in $types}] "[dict get $placed ports P]: $types"
}
load scratch -silent
set placed [hausmag::place_at $ring 0 1.005 0]
report place_at_grid_edge [expr {[lindex [dict get $placed bbox] 0] eq "1.005"}] [dict get $placed bbox]

# Placement: refusals
foreach {name phrase arguments} {
    place_at_off_grid "off the 5 nm grid" {0 1.0025 0}
    place_at_garbled "number of um" {0 0 4um}
    place_at_orient "is not one of" {45 0 0}
} {
    set failed [catch {hausmag::place_at $ring {*}$arguments} message]
    report $name [expr {$failed && [string match *$phrase* $message]}] $message
}
set failed [catch {hausmag::place_at [dict remove $ring bbox] 0 0 0} message]
report place_at_no_bbox [expr {$failed && [string match "*no 'bbox'*" $message]}] $message
set failed [catch {hausmag::place_at "not a dict" 0 0 0} message]
report place_at_garbled_part [expr {$failed && [string match "*no 'cell'*" $message]}] $message
set failed [catch {hausmag::orient_box 0 {0 0 1}} message]
report orient_box_short [expr {$failed && [string match "*needs x1 y1 x2 y2*" $message]}] $message

# Via stacks: the whole stack from li to m4, and a reversed one
load stack_cell -silent
hausmag::via_stack 0 0 li m4
hausmag::via_stack 2 0 m3 m1
hausmag::paint_box m3 1.8 -0.25 2.2 2
set errors [drc_errors stack_cell]
report via_stack_drc [expr {$errors == 0}] "$errors DRC errors"
load stack_cell -silent
foreach {name x expected} {via_stack_cuts 0 {via1 via2 via3 viali} via_stack_reversed 2 {via1 via2}} {
    box [expr {$x - 0.01}]um -0.01um [expr {$x + 0.01}]um 0.01um
    select area
    set cuts [lsort [lindex [what -list] 0]]
    select clear
    report $name [expr {$cuts eq $expected}] $cuts
}
load scratch -silent

# Via stacks: refusals, m5 being one past the top layer
foreach {name phrase arguments} {
    via_stack_past_top "is not one of" {0 0 m4 m5}
    via_stack_unknown "is not one of" {0 0 nokit m1}
    via_stack_same "holds no via" {0 0 m2 m2}
    via_stack_garbled "number of um" {0 0.1um m1 m2}
} {
    load stack_refused -silent
    set failed [catch {hausmag::via_stack {*}$arguments} message]
    report $name [expr {$failed && [string match *$phrase* $message]}] $message
}

finish
