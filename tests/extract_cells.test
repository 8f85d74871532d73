package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts extract_cells.tcl]

proc read_case {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

test extract-1 {one cell comes out whole, header to .ends} -body {
    extract_cells [read_case two_cells.spice] {cell_a}
} -result ".subckt cell_a A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends"

test extract-2 {cells come out in the order asked, either way round} -body {
    set text [read_case two_cells.spice]
    set forward [extract_cells $text {cell_a cell_b}]
    set backward [extract_cells $text {cell_b cell_a}]
    list [regexp -all -inline {\.subckt \S+} $forward] [regexp -all -inline {\.subckt \S+} $backward]
} -result {{{.subckt cell_a} {.subckt cell_b}} {{.subckt cell_b} {.subckt cell_a}}}

test extract-3 {the other cell's devices are left out} -body {
    string match *420000u* [extract_cells [read_case two_cells.spice] {cell_b}]
} -result 0

test extract-4 {a cell that is not in the library is an error} -body {
    extract_cells [read_case two_cells.spice] {cell_c}
} -returnCodes error -result {subcircuit cell_c not found}

test extract-5 {a cell cut off before .ends is an error} -body {
    extract_cells ".subckt cell_a A Y\nX0 Y A 0 0 nfet" {cell_a}
} -returnCodes error -result {subcircuit cell_a has no .ends}

test extract-6 {an empty library is an error} -body {
    extract_cells "" {cell_a}
} -returnCodes error -result {subcircuit cell_a not found}

cleanupTests
