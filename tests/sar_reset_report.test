package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts sar_reset_report.tcl]

proc read_case {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

test sar-reset-1 {the known output gives its counts, each under its own name} -body {
    set counts [sar_reset_counts [read_case sar_reset_known.log]]
    list [dict get $counts unknown_bits] [dict get $counts sampled_bits] \
        [dict get $counts runs] [dict get $counts random_starts]
} -result {444 7020 3 2}

test sar-reset-2 {the figures are printed as name = number} -body {
    sar_reset_figures [sar_reset_counts [read_case sar_reset_known.log]]
} -result "unknown_bits = 444\nsampled_bits = 7020"

test sar-reset-3 {an output cut before its total is an error} -body {
    sar_reset_counts [read_case sar_reset_missing.log]
} -returnCodes error -result {no total line}

test sar-reset-4 {an empty output is an error} -body {
    sar_reset_counts ""
} -returnCodes error -result {no total line}

test sar-reset-5 {a garbled count is an error} -body {
    sar_reset_counts [read_case sar_reset_garbled.log]
} -returnCodes error -result {unparsed line 4: total runs 3 random_starts 2 sampled_bits 70?0 unknown_bits 444}

test sar-reset-6 {a stray simulator line is an error} -body {
    sar_reset_counts "[read_case sar_reset_known.log]VCD warning: no dump file\n"
} -returnCodes error -result {unparsed line 5: VCD warning: no dump file}

test sar-reset-7 {a total that the runs do not add up to is an error} -body {
    sar_reset_counts [string map {"unknown_bits 444\n" "unknown_bits 44\n"} [read_case sar_reset_known.log]]
} -returnCodes error -result {totals 7020 sampled and 44 unknown, runs add up to 7020 and 444}

test sar-reset-8 {a run line that is missing is an error} -body {
    set lines [split [string trim [read_case sar_reset_known.log]] "\n"]
    sar_reset_counts [join [lreplace $lines 1 1] "\n"]
} -returnCodes error -result {total reports 3 runs, 2 run lines found}

test sar-reset-9 {a run reported twice is an error} -body {
    set lines [split [string trim [read_case sar_reset_known.log]] "\n"]
    sar_reset_counts [join [linsert $lines 1 [lindex $lines 0]] "\n"]
} -returnCodes error -result {run 0 reported twice (line 2)}

cleanupTests
