#!/usr/bin/env tclsh
# sar_reset: reset test of tousca_sar in Icarus, printing unknown_bits and sampled_bits.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sar_reset_report.tcl]

proc fail {message} {
    puts stderr "sar_reset: $message"
    exit 1
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run a tool with stderr folded into its output, which is kept in a log.
# A tool that cannot start, dies or exits non-zero ends the bench.
proc run_logged {log args} {
    set status [catch {exec {*}$args 2>@1} output options]
    write_file $log $output
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set reason "exited with status [lindex $code 2]"}
            CHILDKILLED {set reason "was killed by [lindex $code 2]"}
            default {set reason "could not run: $output"}
        }
        fail "[lindex $args 0] $reason, see $log"
    }
    return $output
}

# run folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build sar_reset]
}
file mkdir $work

# compile
# The compile must be silent: Icarus reports constructs it only approximates
# as warnings, and we would rather stop than trust them.
set image [file join $work tousca_sar_reset.vvp]
set sources [list [file join $root logic tousca_sar_reset.sv] [file join $root logic tousca_sar.sv]]
set compile_log [file join $work iverilog.log]
set messages [run_logged $compile_log iverilog -g2012 -o $image {*}$sources]
if {[string trim $messages] ne ""} {
    puts stderr $messages
    fail "iverilog printed messages, see $compile_log"
}

# simulate
set simulation_log [file join $work vvp.log]
set output [run_logged $simulation_log vvp -n $image]

# figures
if {[catch {sar_reset_counts $output} counts]} {
    fail "$counts, in $simulation_log"
}
puts [sar_reset_figures $counts]
