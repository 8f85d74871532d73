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

test records-10 {rows are written into a folder that does not exist yet} -setup {
    set folder [makeDirectory records_new]
    file delete -force $folder
} -body {
    records::write_rows [file join $folder data rows.dat] {{1 2} {3 4}}
    records::read_file [file join $folder data rows.dat]
} -cleanup {
    file delete -force $folder
} -result "1 2\n3 4\n"

set echoed "Circuit: x\ntrim_code = 28\noffset_trim_na = 1.2723\ndrift_hot_na = 0.74335\ndrift_hot = 9\n"

test records-11 {a figure comes back by its whole name} -body {
    list [records::figure $echoed trim_code] [records::figure $echoed drift_hot_na]
} -result {28.0 0.74335}

test records-12 {a missing figure is an error} -body {
    records::figure $echoed drift_cold_na
} -returnCodes error -result {no figure drift_cold_na}

test records-13 {a figure printed twice is an error} -body {
    records::figure "a = 1\na = 2" a
} -returnCodes error -result {figure a printed 2 times}

test records-14 {a figure that is not a number is an error} -body {
    records::figure "offset_na = \na = 2" offset_na
} -returnCodes error -result {figure offset_na is not a number: }

set table "row,where,value,unit,netlist
drift_cold,tt sample 1,-1.03916,nA,schematic
drift_hot,tt sample 1,1.12,nA,schematic
drift_cold,tt sample 2,1.23709,nA,schematic"

test records-15 {the values of one row with their places, in order} -body {
    records::row_values $table drift_cold
} -result {{{tt sample 1} -1.03916} {{tt sample 2} 1.23709}}

test records-16 {a row that is not in the table is an error} -body {
    records::row_values $table offset
} -returnCodes error -result {no values of row offset}

test records-17 {a table without its header is an error} -body {
    records::row_values "drift_cold,tt,1,nA,schematic" drift_cold
} -returnCodes error -result {not a values table: drift_cold,tt,1,nA,schematic}

test records-18 {a garbled line is an error} -body {
    records::row_values "row,where,value,unit,netlist\ndrift_cold,tt,1" drift_cold
} -returnCodes error -result {garbled values line: drift_cold,tt,1}

cleanupTests
