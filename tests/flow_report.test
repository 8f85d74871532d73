package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow_report.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

# route violations
test route-1 {a clean route gives zero from an empty DRC report} -body {
    flow_route_violations [case route_clean.log] [case route_clean_drc.rpt]
} -result 0

test route-2 {the last count is taken, not the first or the largest} -body {
    flow_route_violations [case route_left.log] [case route_left_drc.rpt]
} -result 3

test route-3 {a log that disagrees with the DRC report is an error} -body {
    flow_route_violations [case route_clean.log] [case route_left_drc.rpt]
} -returnCodes error -match glob -result {*lists 3 violations where*counts 0}

test route-4 {a missing DRC report is an error, not a clean route} -body {
    flow_route_violations [case route_clean.log] [case no_such_drc.rpt]
} -returnCodes error -match glob -result {missing report *no_such_drc.rpt}

test route-5 {a missing log is an error} -body {
    flow_route_violations [case no_such_route.log] [case route_clean_drc.rpt]
} -returnCodes error -match glob -result {missing report *no_such_route.log}

test route-6 {a log without a readable count is an error} -body {
    flow_route_violations [case route_garbled.log] [case route_clean_drc.rpt]
} -returnCodes error -match glob -result {no violation count in *}

# derate
test derate-1 {write_sdc's early 0.95 and late 1.05 give 5 percent} -body {
    flow_derate_pct [case derate.sdc]
} -result 5.00

test derate-2 {the smallest side wins, in either order} -body {
    list [flow_derate_pct [case derate_split.sdc]] [flow_derate_pct [case derate_split_reversed.sdc]]
} -result {3.00 3.00}

test derate-3 {early and late swapped read as a negative derate} -body {
    flow_derate_pct [case derate_swapped.sdc]
} -result -5.00

test derate-4 {a derate on one side only is an error} -body {
    flow_derate_pct [case derate_late_only.sdc]
} -returnCodes error -match glob -result {no early and late derate in *}

test derate-5 {an SDC without any derate is an error} -body {
    flow_derate_pct [case route_clean.log]
} -returnCodes error -match glob -result {no early and late derate in *}

test derate-6 {a derate line without a factor is an error} -body {
    flow_derate_pct [case derate_garbled.sdc]
} -returnCodes error -result {no derate factor in line: set_timing_derate -early}

test derate-7 {a missing SDC is an error} -body {
    flow_derate_pct [case no_such.sdc]
} -returnCodes error -match glob -result {missing report *}

# worst slack
test slack-1 {setup and hold slack are read with their digits} -body {
    list [flow_worst_slack [case timing_slow.rpt] max] [flow_worst_slack [case timing_slow.rpt] min]
} -result {19.4210 0.5280}

test slack-2 {negative slack keeps its sign} -body {
    list [flow_worst_slack [case timing_failing.rpt] max] [flow_worst_slack [case timing_failing.rpt] min]
} -result {-1.2500 -0.0310}

test slack-3 {the worst of several lines is taken, in either order} -body {
    list [flow_worst_slack [case timing_two_runs.rpt] max] \
        [flow_worst_slack [case timing_two_runs_reversed.rpt] max] \
        [flow_worst_slack [case timing_two_runs.rpt] min] \
        [flow_worst_slack [case timing_two_runs_reversed.rpt] min]
} -result {1.6000 1.6000 0.2050 0.2050}

test slack-4 {no constrained path is an error} -body {
    flow_worst_slack [case timing_unconstrained.rpt] max
} -returnCodes error -result "unreadable worst max slack 'INF' in [case timing_unconstrained.rpt]"

test slack-5 {the timer's infinity is an error, not a large slack} -body {
    flow_worst_slack [case timing_unconstrained.rpt] min
} -returnCodes error -result "unreadable worst min slack '1e+30' in [case timing_unconstrained.rpt]"

test slack-6 {a garbled report is an error} -body {
    flow_worst_slack [case timing_garbled.rpt] max
} -returnCodes error -match glob -result {no worst max slack in *}

test slack-7 {a missing report is an error} -body {
    flow_worst_slack [case no_such_timing.rpt] min
} -returnCodes error -match glob -result {missing report *}

test slack-8 {an unknown kind of slack is an error} -body {
    flow_worst_slack [case timing_slow.rpt] setup
} -returnCodes error -result {slack kind must be max or min, not setup}

cleanupTests
