# tousca_sar through the stock OpenROAD flow on sky130hd, with its figures
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts flow_report.tcl]

if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} {
    set flow_home $::env(FLOW_HOME)
} else {
    set flow_home /opt/orfs/flow
}
set work [file join $root build flow]
set flow [list make -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc run_logged {command log} {
    if {[catch {exec {*}$command >& $log} result]} {
        if {[file isfile $log]} {
            set handle [open $log]
            set lines [split [string trimright [read $handle]] \n]
            close $handle
            puts stderr [join [lrange $lines end-30 end] \n]
        }
        fail "[lindex $command 0] failed, see $log ($result)"
    }
}

# A stale run would hand back old figures, so every run starts empty.
file delete -force $work
file mkdir $work
set start [clock seconds]

run_logged $flow [file join $work make.log]

foreach corner {slow fast} {
    set ::env(TIMING_CORNER) $corner
    run_logged [concat $flow [list run RUN_SCRIPT=[file join $root scripts flow_timing.tcl] \
        RUN_LOG_NAME_STEM=timing_$corner]] [file join $work timing_$corner.log]
}
unset ::env(TIMING_CORNER)

# figures
set stem sky130hd/tousca_sar/base
set logs [file join $work logs $stem]
set reports [file join $work reports $stem]
set results [file join $work results $stem]

if {[catch {
    set figures [list \
        route_violations [flow_route_violations [file join $logs 5_2_route.log] \
            [file join $reports 5_route_drc.rpt]] \
        derate_pct [flow_derate_pct [file join $results 6_final.sdc]]]
    foreach corner {slow fast} {
        set report [file join $reports timing_$corner.rpt]
        lappend figures setup_slack_${corner}_ns [flow_worst_slack $report max] \
            hold_slack_${corner}_ns [flow_worst_slack $report min]
    }
} message]} {
    fail $message
}

puts "flow and timing took [expr {[clock seconds] - $start}] s, results in $work"
foreach {name value} $figures {
    puts "$name = $value"
}
