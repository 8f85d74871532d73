package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts records.tcl]

set sweep [records::read_file [file join $here cases records_sweep.log]]

test records-1 {point lines come back as numbers, other lines skipped} -body {
    llength [records::points $sweep]
} -result 3

# 0.98 of the cell current from zero at both points
test records-2 {gain error of each point against the zero point} -body {
    lmap row [records::gain_errors [records::points $sweep]] {
        format "%.0f %.3f %.1f" {*}$row
    }
} -result {{100 -2.000 17.6} {4000 -2.000 782.0}}

test records-3 {a larger copy gives a positive error} -body {
    format %.3f [lindex [records::gain_errors {{0 0 0} {1e-6 1.01e-6 0.2}}] 0 1]
} -result 1.000

test records-4 {a point line with a value missing is an error} -body {
    records::points [records::read_file [file join $here cases records_garbled.log]]
} -returnCodes error -result {point line with 2 values, not 3: point 1E-07 8.8E-08}

test records-5 {a log without point lines is an error} -body {
    records::points "Circuit: nothing\npoints = 0"
} -returnCodes error -result {no point lines}

test records-6 {a missing log is an error} -body {
    records::read_file [file join $here cases no_such.log]
} -returnCodes error -match glob -result {missing *no_such.log}

test records-7 {fitted parameters read back by name} -body {
    dict get [records::parameters "gain=0.99\nr_out=2e5\noffset=-8e-9\nweight0=2.5e-9\nweight5=8e-8\ncmp_offset=-1e-4"] offset
} -result -8e-9

test records-8 {a garbled parameter line is an error} -body {
    records::parameters "gain=0.99\nr_out 2e5"
} -returnCodes error -result {garbled parameter line: r_out 2e5}

test records-9 {a parameter missing from the fit is an error} -body {
    records::parameters "gain=0.99\nr_out=2e5"
} -returnCodes error -result {parameter offset missing}

cleanupTests
