# Calibration over offsets across the whole trim range: the search logic
# around the channel model with each corner's fitted parameters, one run an
# offset. Writes RECORDS_DIR/data/calibration_sweep_CORNER.dat with
# {offset_na code expected_code residual_na} a line.
#   tclsh scripts/calibration_sweep.tcl RECORDS_DIR

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts sar_bench_check.tcl]
source [file join $root scripts sar_runs.tcl]
source [file join $root scripts records.tcl]

set records [file normalize [lindex $argv 0]]
if {$records eq ""} {
    puts stderr "usage: tclsh scripts/calibration_sweep.tcl RECORDS_DIR"
    exit 2
}
set cosim [file join $root build logic tousca_sar_cosim.so]
set osdi [file join $root build model tousca_channel.osdi]
set defaults [sar_check::model_defaults [sar_check::read_file [file join $root model tousca_channel.va]]]

# -150 nA to 150 nA in 5 nA steps, past both ends of the range at every corner
set offsets {}
for {set step -30} {$step <= 30} {incr step} {
    lappend offsets [expr {5e-9 * $step}]
}

set status 0
foreach corner {tt ss_cold ff_hot} {
    set fitted [records::parameters [records::read_file \
        [file join $records model spec model $corner parameters.txt]]]
    set run_dir [file join $records calibration_sweep $corner]
    file mkdir $run_dir

    set names {}
    foreach offset $offsets {
        set name [format "offset_%+04.0f" [expr {1e9 * $offset}]]
        set model [dict replace $fitted offset $offset]
        dict set stops $name [write_deck [dict create name $name model $model toggles {22.5e-6} \
            extra {} vdd [dict get $fitted vdd_fit]]]
        dict set models $name $model
        lappend names $name
    }
    set broken [run_decks $names]
    if {[llength $broken]} {
        puts stderr "calibration_sweep: $corner: [join $broken {; }]"
        set status 1
        continue
    }

    set rows {}
    foreach name $names offset $offsets {
        set known [dict filter [dict get $models $name] key gain r_out offset cmp_offset weight*]
        set parameters [sar_check::parameters {*}$defaults {*}$known extra 0.0]
        set expected [lindex [sar_check::search $parameters] end]
        set figures [sar_check::read_log [sar_check::read_file [file join $run_dir $name.log]] \
            [dict get $stops $name]]
        set code [expr {int([dict get $figures code])}]
        set residual [expr {1e9 * [dict get $figures readout] \
            / ([dict get $parameters r_out] * [dict get $parameters gain])}]
        lappend rows [list [expr {1e9 * $offset}] $code $expected $residual]
    }
    records::write_rows [file join $records data calibration_sweep_$corner.dat] $rows
    puts "calibration_sweep: $corner, [llength $rows] offsets"
}
exit $status
