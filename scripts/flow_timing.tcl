# Worst slack of the routed flow at one corner, with only that corner's Liberty
# loaded. Run through the flow's own `make run` so that its variables are set.
set corner $::env(TIMING_CORNER)
set liberty_key "[string toupper $corner]_LIB_FILES"
if {![info exists ::env($liberty_key)]} {
    error "the flow has no Liberty for corner $corner"
}

foreach liberty $::env($liberty_key) {
    read_liberty $liberty
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report $::env(REPORTS_DIR)/timing_$corner.rpt
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay min_max -format full_clock_expanded -digits 4 >> $report
