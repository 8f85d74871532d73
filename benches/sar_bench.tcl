# Search logic bench: tousca_sar in d_cosim around the channel model, one ngspice deck a case

set root [file normalize [pwd]]
source [file join $root scripts sar_bench_check.tcl]
source [file join $root scripts sar_runs.tcl]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run_dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set run_dir [file join $root build sar_bench]
}
file mkdir $run_dir

set cosim [file join $root build logic tousca_sar_cosim.so]
set osdi [file join $root build model tousca_channel.osdi]
foreach path [list $cosim $osdi] {
    if {![file exists $path]} {
        puts stderr "sar_bench: $path is missing, run make"
        exit 1
    }
}

# enable and step
set en_rise 22.5e-6
set lsb 2.5e-9

# Boundary cases sit 0.4 LSB from the trip. OUT settles with 200 kOhm and
# 30 pF (6 us), and a trial is strobed 25 us after its code is set, so 1.6%
# of the step is still missing at the strobe. The largest step is the 16 LSB
# move into the bit 4 trial, which leaves 0.25 LSB, and older steps add less
# than 0.01 LSB, so 0.4 LSB keeps every decision on its own side.
set approach 0.4

# A case: model parameters, EN toggles (rise first) and steps of the current
# sunk at OUT by the bench, {time current}, placed while EN is low.
set cases {}
proc add_case {name model {toggles ""} {extra ""}} {
    global cases en_rise
    if {$toggles eq ""} {
        set toggles [list $en_rise]
    }
    if {[llength $toggles] % 2 == 0} {
        error "case $name leaves EN low"
    }
    lappend cases [dict create name $name model $model toggles $toggles extra $extra]
}

set defaults [sar_check::model_defaults [sar_check::read_file [file join $root model tousca_channel.va]]]

proc reference {model {extra 0.0}} {
    global defaults
    return [sar_check::parameters {*}$defaults {*}$model extra $extra]
}

# every code boundary, from both sides
for {set code 1} {$code < 64} {incr code} {
    set trip [sar_check::boundary [reference {}] $code]
    add_case [format "edge_%02d_below" $code] [list offset [expr {$trip - $approach * $lsb}]]
    add_case [format "edge_%02d_above" $code] [list offset [expr {$trip + $approach * $lsb}]]
}

# Offset in the middle of a code, half an LSB from both of its boundaries
proc centre {code {model ""}} {
    global lsb
    set parameters [reference $model]
    set gain [dict get $parameters gain]
    if {$code == 0} {
        return [expr {[sar_check::boundary $parameters 1] - 0.5 * $lsb / $gain}]
    }
    if {$code == 63} {
        return [expr {[sar_check::boundary $parameters 63] + 0.5 * $lsb / $gain}]
    }
    return [expr {([sar_check::boundary $parameters $code] \
        + [sar_check::boundary $parameters [expr {$code + 1}]]) / 2.0}]
}

# range ends and beyond
add_case low_end [list offset [expr {[sar_check::boundary [reference {}] 1] - 4 * $lsb}]]
add_case high_end [list offset [expr {[sar_check::boundary [reference {}] 63] + 4 * $lsb}]]
add_case below_range {offset -120e-9}
add_case above_range {offset 120e-9}
add_case far_below {offset -2e-6}
add_case far_above {offset 2e-6}

# EN rising while CLK is high
foreach {name code} {high_phase_low 18 high_phase_mid 33 high_phase_high 57} {
    add_case $name [list offset [centre $code]] [list 27.5e-6]
}

# comparator offset and copy gain
foreach {name cmp_offset code} {cmp_pos 1e-3 40 cmp_neg -1.5e-3 20 cmp_small 0.3e-3 33} {
    set trip [sar_check::boundary [reference [list cmp_offset $cmp_offset]] $code]
    add_case ${name}_below [list cmp_offset $cmp_offset offset [expr {$trip - $approach * $lsb}]]
    add_case ${name}_above [list cmp_offset $cmp_offset offset [expr {$trip + $approach * $lsb}]]
}
foreach {name gain code} {gain_high 1.03 50 gain_low 0.97 10 gain_half 0.5 45} {
    set trip [sar_check::boundary [reference [list gain $gain]] $code]
    add_case ${name}_below [list gain $gain offset [expr {$trip - $approach * $lsb / $gain}]]
    add_case ${name}_above [list gain $gain offset [expr {$trip + $approach * $lsb / $gain}]]
}
set model {gain 1.2 cmp_offset -0.8e-3}
add_case gain_cmp [concat $model offset [centre 24 $model]]

# readout resistor and DAC weights
foreach {name model code} {
    r_out_low {r_out 150e3} 46
    r_out_high {r_out 250e3} 39
    weight5_high {weight5 85e-9} 31
    weight4_low {weight4 37e-9} 50
} {
    add_case $name [concat $model offset [centre $code $model]]
}

# With bit 5 lighter than bits 0 to 4 together, codes 30 and 31 source more
# than code 32, so the transfer folds back there. This offset lies in the fold
# and the search ends on 29.
add_case weight5_low {weight5 74e-9 offset -0.75e-9}

# EN dropped and raised again. The current sunk at OUT steps by whole LSB
# while EN is low, so a search that kept anything from before the drop ends
# on the wrong code.
add_case drop_sync [list offset [centre 37]] {22.5e-6 32.5e-6 52.5e-6} {42.5e-6 20e-9}
add_case drop_glitch [list offset [centre 28]] {22.5e-6 102.5e-6 104.5e-6}
add_case drop_fast_early [list offset [centre 45]] {22.5e-6 152.5e-6 177.5e-6} {165e-6 -45e-9}
add_case drop_fast_late [list offset [centre 20]] {22.5e-6 512.5e-6 542.5e-6} {527.5e-6 50e-9}
add_case drop_settle [list offset [centre 35]] {22.5e-6 602.5e-6 622.5e-6} {612.5e-6 -20e-9}
add_case drop_settle_end [list offset [centre 30]] {22.5e-6 677.5e-6 702.5e-6} {690e-6 30e-9}
add_case drop_bit4 [list offset [centre 50]] {22.5e-6 702.5e-6 727.5e-6} {715e-6 -70e-9}
add_case drop_bit1 [list offset [centre 15]] {22.5e-6 792.5e-6 812.5e-6} {802.5e-6 60e-9}
add_case drop_last [list offset [centre 40]] {22.5e-6 827.5e-6 852.5e-6} {840e-6 -7.5e-9}
add_case drop_twice [list offset [centre 23]] {22.5e-6 302.5e-6 322.5e-6 732.5e-6 757.5e-6} \
    {312.5e-6 10e-9 745e-6 25e-9}
add_case recalibrate [list offset [centre 36]] {22.5e-6 902.5e-6 922.5e-6} {912.5e-6 -35e-9}

# reference parameters at every EN rise, with the current sunk at OUT then
proc segments {case} {
    set result {}
    foreach {rise -} [dict get $case toggles] {
        set extra 0.0
        foreach {time value} [dict get $case extra] {
            if {$time < $rise} {
                set extra $value
            }
        }
        lappend result [reference [dict get $case model] $extra]
    }
    return $result
}

# runs
set queue {}
foreach case $cases {
    set name [dict get $case name]
    dict set stops $name [write_deck $case]
    lappend queue $name
}
set broken [run_decks $queue]
cd $run_dir

# verdicts
set failures {}
set summary {}
foreach case $cases {
    set name [dict get $case name]
    if {[lsearch -glob $broken "$name: *"] >= 0} continue
    set searches [lmap parameters [segments $case] {sar_check::search $parameters}]
    if {[catch {
        lassign [sar_check::read_run $name.vcd $name.log [dict get $stops $name]] waves figures
        set problems [sar_check::judge $waves $figures $searches]
    } message]} {
        lappend broken "$name: $message"
        continue
    }
    set margin [sar_check::margin [lindex [segments $case] end]]
    set verdict [expr {[llength $problems] ? "fail" : "pass"}]
    lappend summary [format "%-20s %s  expected %2d  got %2d  margin %.3f mV" $name $verdict \
        [lindex $searches end end] [expr {int([dict get $figures code])}] [expr {1e3 * $margin}]]
    if {[llength $problems]} {
        lappend failures "$name: [join $problems {; }]"
    }
}

set handle [open [file join $run_dir cases.txt] w]
puts $handle [join $summary \n]
close $handle
set handle [open [file join $run_dir failures.txt] w]
puts $handle [join [concat $broken $failures] \n]
close $handle

if {[llength $broken] > 0} {
    foreach line $broken {
        puts stderr "sar_bench: $line"
    }
    puts stderr "sar_bench: [llength $broken] of [llength $cases] runs could not be judged"
    exit 1
}
foreach line $failures {
    puts stderr "sar_bench: failed $line"
}
puts "failures = [llength $failures]"
puts "cases = [llength $cases]"
