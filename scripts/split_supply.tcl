# Writes a copy of the channel core in which every block takes VDD through a
# zero-volt source of its own, for the supply split record.
#   tclsh scripts/split_supply.tcl CORE_NETLIST OUT_NETLIST

namespace eval split_supply {}

# The copy is named tousca_core_split and has the same ports. Each instance
# that names VDD gets the node vdd_NAME in its place and a meter
# vsupply_NAME from VDD, so that i(v.xdut.vsupply_NAME) is its supply current.
proc split_supply::rewrite {text} {
    set lines {}
    set meters {}
    set found 0
    foreach line [split $text \n] {
        if {[string match ".subckt tousca_core *" $line]} {
            regsub {^\.subckt tousca_core } $line {.subckt tousca_core_split } line
            set found 1
        } elseif {[regexp -nocase {^x(\S+)\s} $line -> name]
                  && [lsearch -exact [lrange $line 1 end] VDD] >= 0} {
            set name [string tolower $name]
            set line [join [lmap field $line {
                expr {$field eq "VDD" ? "vdd_$name" : $field}
            }] " "]
            lappend meters "vsupply_$name VDD vdd_$name 0"
        } elseif {$found && [string match ".ends*" $line]} {
            lappend lines {*}$meters
        }
        lappend lines $line
    }
    if {!$found} {
        error "no .subckt tousca_core line"
    }
    if {![llength $meters]} {
        error "no instance on VDD"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv source target
    if {$source eq "" || $target eq ""} {
        puts stderr "usage: tclsh scripts/split_supply.tcl CORE_NETLIST OUT_NETLIST"
        exit 2
    }
    set handle [open $source]
    set text [read $handle]
    close $handle
    set split [split_supply::rewrite $text]
    file mkdir [file dirname $target]
    set handle [open $target w]
    puts -nonewline $handle $split
    close $handle
}
