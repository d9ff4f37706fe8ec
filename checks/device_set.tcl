#!/usr/bin/env tclsh
# Device set check

namespace eval device_set {
    # Kit devices that a cell may draw: kind, then the least and the greatest
    # L in um, empty where there is no bound
    variable allowed {
        sky130_fd_pr__nfet_01v8_lvt {transistor 0.35 {}}
        sky130_fd_pr__pfet_01v8_lvt {transistor 0.35 {}}
        sky130_fd_pr__nfet_03v3_nvt {transistor 0.5 0.9}
        sky130_fd_pr__cap_mim_m3_1 {capacitor {} {}}
    }
    variable terminals {transistor 4 capacitor 2}
    variable cell_library sky130_fd_sc_hd
    variable kit_prefix sky130_
    variable device_prefix sky130_fd_pr__

    variable number {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    variable netlists {}
    variable kit_cells {}
    variable kit_error ""
}

proc device_set::usage {} {
    puts stderr "usage: tclsh checks/device_set.tcl \[--schematic NETLIST\]... NETLIST..."
    exit 2
}

# Read a SPICE number with a scale suffix, as the kit's cell netlists give sizes
proc device_set::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} \
            $text -> mantissa suffix]} {
        return ""
    }
    if {$suffix eq ""} {return $mantissa}
    expr {$mantissa * [dict get $scales [string tolower $suffix]]}
}

# Read a W or L that must be a plain number in um, quoted or not
proc device_set::plain_number {text} {
    variable number
    regexp {^'(.*)'$|^"(.*)"$|^\{(.*)\}$} $text -> single double brace
    if {[info exists single]} {set text [string trim "$single$double$brace"]}
    if {[regexp $number $text]} {return $text}
    return ""
}

# Join continuation lines; return a list of {line text}
proc device_set::logical_lines {text problems_name} {
    upvar 1 $problems_name problems
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set raw [string trimright $raw \r]
        set trimmed [string trim $raw]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} continue
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $lines]} {
                lappend problems [list $number "continuation line with nothing to continue"]
                continue
            }
            lassign [lindex $lines end] first previous
            lset lines end [list $first "$previous [string range $trimmed 1 end]"]
            continue
        }
        lappend lines [list $number $trimmed]
    }
    return $lines
}

# Split a line into tokens, keeping quoted and braced values whole; return
# an empty list when a quote or brace is left open
proc device_set::tokens {text} {
    set tokens [regexp -all -inline {(?:[^\s'"{}]|'[^']*'|"[^"]*"|\{[^{}]*\})+} $text]
    if {[regsub -all {\s} [join $tokens ""] ""] ne [regsub -all {\s} $text ""]} {
        return {}
    }
    return $tokens
}

# Read one netlist into a dictionary of its subcircuits and element lines
proc device_set::read_netlist {path} {
    set netlist [dict create path $path missing 0 subckts {} elements {} problems {}]
    if {![file isfile $path] || [catch {open $path} handle]} {
        dict set netlist missing 1
        return $netlist
    }
    set text [read $handle]
    close $handle

    set problems {}
    set subckts {}
    set elements {}
    set current ""
    foreach entry [logical_lines $text problems] {
        lassign $entry line text
        set tokens [tokens $text]
        if {![llength $tokens]} {
            lappend problems [list $line "a quote or a brace is left open"]
            continue
        }
        set first [string tolower [lindex $tokens 0]]

        # Read the cards
        if {[string index $first 0] eq "."} {
            switch -- $first {
                .subckt {
                    if {$current ne ""} {
                        lappend problems [list $line ".subckt inside .subckt $current"]
                    } elseif {[llength $tokens] < 2} {
                        lappend problems [list $line ".subckt without a name"]
                    } else {
                        set current [string tolower [lindex $tokens 1]]
                        set ports [lmap token [lrange $tokens 2 end] {
                            if {[string first = $token] >= 0} continue
                            set token
                        }]
                        if {[dict exists $subckts $current]} {
                            lappend problems [list $line "second .subckt $current"]
                        }
                        dict set subckts $current [list line $line ports $ports flat 1]
                    }
                }
                .ends {
                    if {$current eq ""} {
                        lappend problems [list $line ".ends without .subckt"]
                    }
                    set current ""
                }
                .end - .global {}
                default {
                    lappend problems [list $line "card $first is not read"]
                }
            }
            continue
        }

        # Split an element into its name, nodes, model and parameters
        set count [llength $tokens]
        set start $count
        for {set index 1} {$index < $count} {incr index} {
            if {[string first = [lindex $tokens $index]] >= 0} {
                set start $index
                break
            }
        }
        set parameters {}
        set broken ""
        foreach token [lrange $tokens $start end] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $token -> key value]} {
                set broken "'$token' is not a parameter"
                break
            }
            set key [string tolower $key]
            if {[dict exists $parameters $key]} {
                set broken "parameter $key is given twice"
                break
            }
            dict set parameters $key $value
        }
        if {$broken ne ""} {
            lappend problems [list $line $broken]
            continue
        }
        if {$start < 3} {
            lappend problems [list $line "[lindex $tokens 0] has no nodes and model"]
            continue
        }
        lappend elements [dict create line $line subckt $current \
            name [lindex $tokens 0] kind [string toupper [string index $first 0]] \
            nodes [lrange $tokens 1 $start-2] model [lindex $tokens $start-1] \
            parameters $parameters]
    }
    if {$current ne ""} {
        lappend problems [list [dict get $subckts $current line] ".subckt $current has no .ends"]
    }
    if {![dict size $subckts]} {
        lappend problems [list 0 "no .subckt"]
    }

    # Mark the subcircuits that hold instances of subcircuits or cells as not flat
    variable device_prefix
    foreach element $elements {
        set model [string tolower [dict get $element model]]
        set subckt [dict get $element subckt]
        if {[dict get $element kind] eq "X" && ![string match $device_prefix* $model]
                && [dict exists $subckts $subckt]} {
            dict set subckts $subckt flat 0
        }
    }
    dict set netlist subckts $subckts
    dict set netlist elements $elements
    dict set netlist problems $problems
    return $netlist
}

# Read a netlist once, however often it is named
proc device_set::netlist {path} {
    variable netlists
    set key [file normalize $path]
    if {![dict exists $netlists $key]} {
        dict set netlists $key [read_netlist $path]
    }
    dict get $netlists $key
}

# Read the cell library's netlist once: each cell's ports and its devices
# as {model w l}
proc device_set::load_kit {} {
    variable kit_cells
    variable kit_error
    variable cell_library
    if {[dict size $kit_cells] || $kit_error ne ""} return
    if {![info exists ::env(PDK_ROOT)]} {
        set kit_error "PDK_ROOT is not set"
        return
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.ref $cell_library spice $cell_library.spice]
    if {[catch {open $path} handle]} {
        set kit_error "cannot read $path"
        return
    }
    set text [read $handle]
    close $handle
    set problems {}
    set current ""
    foreach entry [logical_lines $text problems] {
        set tokens [tokens [lindex $entry 1]]
        set first [string tolower [lindex $tokens 0]]
        if {$first eq ".subckt"} {
            set current [string tolower [lindex $tokens 1]]
            dict set kit_cells $current [list ports [lrange $tokens 2 end] devices {}]
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $first 0] eq "x"} {
            set model ""
            set sizes {w "" l ""}
            foreach token [lrange $tokens 1 end] {
                if {![regexp {^([A-Za-z]+)=(.*)$} $token -> key value]} {
                    set model [string tolower $token]
                } elseif {[string tolower $key] in {w l}} {
                    dict set sizes [string tolower $key] [spice_number $value]
                }
            }
            dict with kit_cells $current {
                lappend devices [list $model [dict get $sizes w] [dict get $sizes l]]
            }
        }
    }
    if {![dict size $kit_cells]} {
        set kit_error "$path holds no cell"
    }
}

# Key of a device by model and size to the nanometre
proc device_set::size_key {model width length} {
    if {$width eq "" || $length eq ""} {return ""}
    format "%s w=%d l=%d" $model [expr {round($width * 1000)}] [expr {round($length * 1000)}]
}

# Count the cell library's transistors that a schematic's subcircuit holds,
# through its own subcircuits, by model and size
proc device_set::cell_devices {schematics subckt {seen {}}} {
    variable cell_library
    variable kit_cells
    variable kit_error
    set counts {}
    foreach path $schematics {
        set netlist [netlist $path]
        if {![dict exists $netlist subckts $subckt]} continue
        foreach element [dict get $netlist elements] {
            if {[dict get $element subckt] ne $subckt || [dict get $element kind] ne "X"} continue
            set model [string tolower [dict get $element model]]
            if {[string match ${cell_library}__* $model]} {
                load_kit
                if {$kit_error ne ""} {
                    error "the schematic's standard cells cannot be looked up: $kit_error"
                }
                if {![dict exists $kit_cells $model]} continue
                foreach device [dict get $kit_cells $model devices] {
                    set key [size_key {*}$device]
                    if {$key ne ""} {dict incr counts $key}
                }
            } elseif {$model ni $seen} {
                dict for {key number} [cell_devices $schematics $model [list {*}$seen $subckt]] {
                    dict incr counts $key $number
                }
            }
        }
        break
    }
    return $counts
}

# Judge one element; return {verdict reason}, where verdict is device,
# cell, instance, wiring, refused or unreadable
proc device_set::judge {element netlist checked} {
    variable allowed
    variable terminals
    variable cell_library
    variable kit_prefix
    variable device_prefix
    variable kit_cells
    variable kit_error

    set kind [dict get $element kind]
    set model [string tolower [dict get $element model]]
    set nodes [dict get $element nodes]
    set parameters [dict get $element parameters]

    # Pass parasitic and substrate R and C, each with two nodes and a value
    if {$kind in {R C}} {
        if {[llength $nodes] == 2 && ![dict size $parameters] && [spice_number $model] ne ""} {
            return {wiring ""}
        }
        return [list unreadable "only an R or a C with two nodes and a value is read"]
    }
    if {![string is alpha -strict $kind]} {
        return [list unreadable "[dict get $element name] is no element"]
    }
    if {$kind ni {X M}} {
        return [list refused "element $kind is outside the device set"]
    }

    # Judge kit devices by model and L
    if {[string match $device_prefix* $model]} {
        if {![dict exists $allowed $model]} {
            return [list refused "$model is outside the device set"]
        }
        lassign [dict get $allowed $model] type least greatest
        if {[llength $nodes] != [dict get $terminals $type]} {
            return [list unreadable "$model with [llength $nodes] nodes, not [dict get $terminals $type]"]
        }
        if {$type ne "transistor"} {return {device ""}}
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                return [list unreadable "$model without [string toupper $key]"]
            }
            set size($key) [plain_number [dict get $parameters $key]]
            if {$size($key) eq ""} {
                return [list unreadable "[string toupper $key]=[dict get $parameters $key] is not a number in um"]
            }
        }
        if {$least ne "" && $size(l) < $least} {
            return [list refused "$model with L = $size(l) um, below $least um"]
        }
        if {$greatest ne "" && $size(l) > $greatest} {
            return [list refused "$model with L = $size(l) um, above $greatest um"]
        }
        return {device ""}
    }

    # Look standard cells up in the cell library
    if {[string match $kit_prefix* $model]} {
        set library [lindex [split [string map {__ \x01} $model] \x01] 0]
        if {$library ne $cell_library} {
            return [list refused "cell of $library, outside $cell_library"]
        }
        load_kit
        if {$kit_error ne ""} {
            return [list unreadable "$model cannot be looked up: $kit_error"]
        }
        if {![dict exists $kit_cells $model]} {
            return [list refused "$model is no cell of $cell_library"]
        }
        set ports [llength [dict get $kit_cells $model ports]]
        if {[llength $nodes] != $ports} {
            return [list unreadable "$model with [llength $nodes] nodes, not $ports"]
        }
        return {cell ""}
    }

    # Follow the project's own subcircuits, in this netlist or another one checked
    if {$kind eq "X"} {
        foreach path [list [dict get $netlist path] {*}$checked] {
            set other [netlist $path]
            if {[dict exists $other subckts $model]} {
                set ports [llength [dict get $other subckts $model ports]]
                if {[llength $nodes] != $ports} {
                    return [list unreadable "$model with [llength $nodes] nodes, not $ports"]
                }
                return {instance ""}
            }
        }
        return [list refused "no .subckt $model in the netlists checked"]
    }
    return [list refused "$model is outside the device set"]
}

# Check one netlist and print its refusals; return {devices cells refused missing}
proc device_set::check {path checked schematics} {
    set netlist [netlist $path]
    if {[dict get $netlist missing]} {
        puts "$path: no such netlist"
        return {0 0 0 1}
    }

    set refusals {}
    foreach problem [dict get $netlist problems] {
        lassign $problem line reason
        lappend refusals [list $line "unreadable: $reason"]
    }

    # Judge each element, setting aside what lies outside the set
    set counts {device 0 cell 0 instance 0 wiring 0 absorbed 0}
    set outside {}
    foreach element [dict get $netlist elements] {
        lassign [judge $element $netlist $checked] verdict reason
        set name [dict get $element name]
        set subckt [dict get $element subckt]
        set where [expr {$subckt eq "" ? $name : "$name in $subckt"}]
        if {$verdict eq "unreadable"} {
            lappend refusals [list [dict get $element line] "unreadable: $where: $reason"]
        } elseif {$verdict eq "refused"} {
            lappend outside [list $element "$where: $reason"]
        } else {
            dict incr counts $verdict
        }
    }

    # A flat netlist from Magic holds its standard cells' transistors; those
    # that the cells of its schematic account for, by model and size, pass
    set spare {}
    foreach entry $outside {
        lassign $entry element reason
        set subckt [dict get $element subckt]
        set parameters [dict get $element parameters]
        set key ""
        if {$subckt ne "" && [dict get $netlist subckts $subckt flat]
                && [dict exists $parameters w] && [dict exists $parameters l]} {
            if {![dict exists $spare $subckt]} {
                if {[catch {cell_devices $schematics $subckt} counted]} {
                    lappend refusals [list 0 "unreadable: $counted"]
                    set counted {}
                }
                dict set spare $subckt $counted
            }
            set key [size_key [string tolower [dict get $element model]] \
                [plain_number [dict get $parameters w]] [plain_number [dict get $parameters l]]]
        }
        if {$key ne "" && [dict exists $spare $subckt $key] && [dict get $spare $subckt $key] > 0} {
            dict set spare $subckt $key [expr {[dict get $spare $subckt $key] - 1}]
            dict incr counts absorbed
            continue
        }
        lappend refusals [list [dict get $element line] $reason]
    }

    foreach refusal [lsort -integer -index 0 $refusals] {
        lassign $refusal line reason
        puts "$path:$line: $reason"
    }
    dict with counts {
        set accepted [expr {$device + $absorbed}]
        set own [expr {$absorbed ? " ($absorbed of them the standard cells' own)" : ""}]
        puts "$path: [llength $refusals] refused, [plural $accepted device] accepted$own,\
            [plural $cell {standard cell}] and [plural $instance {subcircuit instance}]"
    }
    list $accepted $cell [llength $refusals] 0
}

# Give a count with its noun
proc device_set::plural {count noun} {
    expr {$count == 1 ? "1 $noun" : "$count ${noun}s"}
}

# Read the arguments, check every netlist and give the verdict
proc device_set::main {arguments} {
    set checked {}
    set schematics {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        if {$argument eq "--schematic"} {
            if {![llength $arguments]} usage
            set arguments [lassign $arguments path]
            lappend schematics $path
        } elseif {[string match -* $argument]} {
            usage
        } else {
            lappend checked $argument
        }
    }
    if {![llength $checked]} usage

    set totals {0 0 0 0}
    foreach path $schematics {
        if {[dict get [netlist $path] missing]} {
            puts "$path: no such schematic netlist"
            lset totals 3 [expr {[lindex $totals 3] + 1}]
        }
    }
    foreach path $checked {
        set result [check $path $checked $schematics]
        set totals [lmap total $totals value $result {expr {$total + $value}}]
    }
    lassign $totals devices cells refused missing
    set verdict [expr {$refused + $missing ? "FAIL" : "PASS"}]
    puts "device set $verdict: $refused refused and $missing missing,\
        [plural $devices device] and [plural $cells {standard cell}] accepted in [plural [llength $checked] netlist]"
    exit [expr {$verdict ne "PASS"}]
}

device_set::main $argv
