# Records outside CI: reading the sweep logs and the model's fitted parameters

namespace eval records {}

# "point a b c" lines of a run log, as lists of numbers. A point line that
# does not parse is an error, and so is a log without any.
proc records::points {text {columns 3}} {
    set points {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "point *" $line]} continue
        set values [lrange $line 1 end]
        if {[llength $values] != $columns} {
            error "point line with [llength $values] values, not $columns: $line"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "point line with a value that is not a number: $line"
            }
        }
        lappend points $values
    }
    if {[llength $points] == 0} {
        error "no point lines"
    }
    return $points
}

proc records::read_file {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Gain error of each point against the first, which is zero current:
# {cell_na gain_error_pct readout_mv} for every point after it
proc records::gain_errors {points} {
    lassign [lindex $points 0] cell0 resistor0 readout0
    set rows {}
    foreach point [lrange $points 1 end] {
        lassign $point cell resistor readout
        if {$cell == $cell0} {
            error "a point with no cell current past the zero point"
        }
        lappend rows [list [expr {1e9 * $cell}] \
            [expr {100.0 * (($resistor - $resistor0) / ($cell - $cell0) - 1.0)}] \
            [expr {1e3 * $readout}]]
    }
    return $rows
}

# The model bench's parameters.txt: one name=value a line
proc records::parameters {text} {
    set parameters [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^([a-z_0-9]+)=(\S+)$} [string trim $line] -> name value]
            || ![string is double -strict $value]} {
            error "garbled parameter line: $line"
        }
        dict set parameters $name $value
    }
    foreach name {gain r_out offset weight0 weight5 cmp_offset} {
        if {![dict exists $parameters $name]} {
            error "parameter $name missing"
        }
    }
    return $parameters
}

# The folder is made here, because the calibration sweep writes its data
# before the gathering script runs.
proc records::write_rows {path rows} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

# One "name = number" line that a deck echoed. A figure that is missing,
# printed twice or not a number is an error.
proc records::figure {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(.*)$" $line -> value]} {
            lappend values [string trim $value]
        }
    }
    if {[llength $values] == 0} {
        error "no figure $name"
    }
    if {[llength $values] > 1} {
        error "figure $name printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value]} {
        error "figure $name is not a number: $value"
    }
    return [expr {double($value)}]
}

# {where value} of one row in the values.csv that signoff sim leaves, in file
# order. A row with no value is an error.
proc records::row_values {csv row} {
    set lines [split [string trim $csv] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "not a values table: [lindex $lines 0]"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "garbled values line: $line"
        }
        if {[lindex $fields 0] ne $row} continue
        set value [lindex $fields 2]
        if {![string is double -strict $value]} {
            error "row $row has a value that is not a number: $line"
        }
        lappend values [list [lindex $fields 1] [expr {double($value)}]]
    }
    if {[llength $values] == 0} {
        error "no values of row $row"
    }
    return $values
}
