package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts split_supply.tcl]

set core ".subckt tousca_core VDD VSS EN OUT
xinv_en EN VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_2
xbias VDD VSS EN enb ib tousca_bias
XRout1 OUT BUF VSS sky130_fd_pr__res_high_po W=0.69 L=41.2
.ends"

test split_supply-1 {every VDD of an instance becomes its own node} -body {
    lrange [split [split_supply::rewrite $core] \n] 1 3
} -result {{xinv_en EN VSS VSS vdd_inv_en vdd_inv_en enb sky130_fd_sc_hd__inv_2} {xbias vdd_bias VSS EN enb ib tousca_bias} {XRout1 OUT BUF VSS sky130_fd_pr__res_high_po W=0.69 L=41.2}}

test split_supply-2 {one meter a block, inside the copy, which keeps its ports} -body {
    set lines [split [split_supply::rewrite $core] \n]
    list [lindex $lines 0] [lrange $lines 4 end]
} -result {{.subckt tousca_core_split VDD VSS EN OUT} {{vsupply_inv_en VDD vdd_inv_en 0} {vsupply_bias VDD vdd_bias 0} .ends}}

test split_supply-3 {a netlist without the core is an error} -body {
    split_supply::rewrite ".subckt other VDD\nxa VDD b\n.ends"
} -returnCodes error -result {no .subckt tousca_core line}

test split_supply-4 {a core with nothing on VDD is an error} -body {
    split_supply::rewrite ".subckt tousca_core VDD VSS\nxa VSS b cell\n.ends"
} -returnCodes error -result {no instance on VDD}

test split_supply-5 {a missing netlist fails the command} -body {
    exec tclsh [file join $here .. scripts split_supply.tcl] [file join $here cases no_such.spice] \
        [file join [temporaryDirectory] split.spice]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
