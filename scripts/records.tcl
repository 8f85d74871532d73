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

proc records::write_rows {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}
