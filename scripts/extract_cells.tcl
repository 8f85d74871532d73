#!/usr/bin/env tclsh
# Copy the named subcircuits out of a kit SPICE library, in the order asked.

proc extract_cells {library_text names} {
    set found [dict create]
    set current ""
    foreach line [split $library_text "\n"] {
        if {$current eq "" && [regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            if {$name in $names} {
                set current $name
                dict set found $name $line
            }
            continue
        }
        if {$current ne ""} {
            dict append found $current "\n$line"
            if {[regexp -nocase {^\.ends} $line]} {
                set current ""
            }
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "subcircuit $name not found"
        }
        lappend result [dict get $found $name]
    }
    return [join $result "\n"]
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] < 2} {
        puts stderr "usage: extract_cells.tcl LIBRARY CELL..."
        exit 2
    }
    set handle [open [lindex $::argv 0]]
    set text [read $handle]
    close $handle
    if {[catch {puts [extract_cells $text [lrange $::argv 1 end]]} message]} {
        puts stderr $message
        exit 1
    }
}
