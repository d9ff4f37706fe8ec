#!/usr/bin/env tclsh
# Cells of a signoff configuration

# Collect the [[cell]] names of a configuration and of the files it
# includes, whose paths are from the project's root like signoff's
proc config_cells {path {seen {}}} {
    if {[file normalize $path] in $seen} {
        error "$path is included twice"
    }
    lappend seen [file normalize $path]
    if {[catch {open $path} handle]} {
        error "cannot read $path"
    }
    set lines [split [read $handle] \n]
    close $handle

    set cells {}
    set table ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue

        # Table headers
        if {[string index $line 0] eq "\["} {
            if {![regexp {^\[\[?\s*([A-Za-z0-9_.-]+)\s*\]\]?\s*(#.*)?$} $line -> table]} {
                error "$path:$number: unreadable table header"
            }
            set table [expr {[string match {\[\[*} $line] ? "\[\[$table\]\]" : $table}]
            if {$table eq {[[cell]]}} {lappend cells ""}
            continue
        }

        # Includes at the top, and the name of each cell
        if {$table eq "" && [regexp {^include\s*=\s*(.*)$} $line -> value]} {
            set value [regsub {\s*#[^"]*$} $value ""]
            regexp {^\[(.*)\]$} $value -> value
            foreach entry [split $value ,] {
                set entry [string trim $entry]
                if {$entry eq ""} continue
                if {![regexp {^"([^"]+)"$} $entry -> included]} {
                    error "$path:$number: unreadable include $entry"
                }
                lappend cells {*}[config_cells $included $seen]
            }
        } elseif {$table eq {[[cell]]} && [regexp {^name\s*=\s*(.*)$} $line -> value]} {
            if {![regexp {^"([A-Za-z0-9_]+)"\s*(#.*)?$} $value -> name]} {
                error "$path:$number: unreadable cell name $value"
            }
            if {[lindex $cells end] ne ""} {
                error "$path:$number: a second name for one cell"
            }
            lset cells end $name
        }
    }
    if {"" in $cells} {
        error "$path: a \[\[cell\]\] without a name"
    }
    return $cells
}

if {$argc != 1} {
    puts stderr "usage: tclsh checks/config_cells.tcl CONFIG"
    exit 2
}
if {[catch {config_cells [lindex $argv 0]} cells]} {
    puts stderr "config_cells: $cells"
    exit 1
}
if {![llength $cells]} {
    puts stderr "config_cells: [lindex $argv 0] names no cell"
    exit 1
}
puts [join $cells \n]
