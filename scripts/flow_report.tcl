# Figures read back from the reports and logs of the stock OpenROAD flow

proc flow_read_file {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The router logs a count after every iteration and again after each antenna
# repair, so the last count is the final one. The DRC report holds one entry
# for each violation left and is empty when none are, so it must agree with
# the log before an empty file is taken as zero.
proc flow_route_violations {log_path drc_path} {
    set log [flow_read_file $log_path]
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.?\s*$} $log]
    if {[llength $counts] == 0} {
        error "no violation count in $log_path"
    }
    set logged [lindex $counts end]

    set listed [regexp -all -line {^\s*violation type:} [flow_read_file $drc_path]]
    if {$listed != $logged} {
        error "$drc_path lists $listed violations where $log_path counts $logged"
    }
    return $logged
}

# Derate as percent of the delay, the smaller of the early and late sides over
# every set_timing_derate line. A line without -early or -late sets both.
proc flow_derate_pct {sdc_path} {
    set early {}
    set late {}
    foreach line [split [flow_read_file $sdc_path] \n] {
        if {![regexp {^\s*set_timing_derate\s} $line]} {
            continue
        }
        if {![regexp {\s(\d+(?:\.\d+)?)(?:\s|$)} $line -> factor]} {
            error "no derate factor in line: $line"
        }
        set is_early [regexp {\s-early(\s|$)} $line]
        set is_late [regexp {\s-late(\s|$)} $line]
        if {!$is_early && !$is_late} {
            set is_early 1
            set is_late 1
        }
        if {$is_early} {
            lappend early [expr {(1.0 - $factor) * 100.0}]
        }
        if {$is_late} {
            lappend late [expr {($factor - 1.0) * 100.0}]
        }
    }
    if {[llength $early] == 0 || [llength $late] == 0} {
        error "no early and late derate in $sdc_path"
    }
    set smallest [tcl::mathfunc::min {*}$early {*}$late]
    return [format %.2f $smallest]
}

# Worst slack in ns from report_worst_slack lines, kind max (setup) or min
# (hold). OpenSTA prints INF or 1e+30 when no path is constrained.
proc flow_worst_slack {report_path kind} {
    if {$kind ni {max min}} {
        error "slack kind must be max or min, not $kind"
    }
    set values [regexp -all -inline -line "^worst slack $kind (\\S+)\\s*\$" [flow_read_file $report_path]]
    if {[llength $values] == 0} {
        error "no worst $kind slack in $report_path"
    }
    set slacks {}
    foreach {line value} $values {
        if {![regexp {^-?\d+(\.\d+)?([eE][-+]?\d+)?$} $value] || abs($value) >= 1e29} {
            error "unreadable worst $kind slack '$value' in $report_path"
        }
        lappend slacks $value
    }
    return [tcl::mathfunc::min {*}$slacks]
}
