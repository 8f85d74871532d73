# Search logic around the channel model: one ngspice deck a case, run in
# parallel. The caller sets root, run_dir, cosim and osdi.

set period 10e-6
set edge 20e-9

# First falling edge after a time, and the stop time: eight clocks after DONE
# of the last EN rise, so a late DONE or a TRIM change after it shows.
proc first_fall {time} {
    global period
    return [expr {(floor($time / $period + 1e-9) + 1) * $period}]
}

proc stop_time {rise} {
    global period
    return [expr {[first_fall $rise] + (81 - 1 + 8) * $period}]
}

# deck of one case
proc pwl {points} {
    return "pwl([join $points " "])"
}

proc en_source {toggles} {
    global edge
    set points {0 0}
    set level 0
    set levels {0 {{vdd}}}
    foreach time $toggles {
        lappend points $time [lindex $levels $level] [expr {$time + $edge}] [lindex $levels [expr {!$level}]]
        set level [expr {!$level}]
    }
    return [pwl $points]
}

proc extra_source {steps} {
    set points {0 0}
    set current 0
    foreach {time value} $steps {
        lappend points $time $current [expr {$time + 1e-6}] $value
        set current $value
    }
    return [pwl $points]
}

proc write_deck {case} {
    global root run_dir cosim osdi
    set name [dict get $case name]
    set toggles [dict get $case toggles]
    set stop [stop_time [lindex $toggles end]]
    set vdd 1.8
    if {[dict exists $case vdd]} {
        set vdd [dict get $case vdd]
    }
    set parameters {}
    dict for {parameter value} [dict get $case model] {
        lappend parameters $parameter=$value
    }
    set extra ""
    if {[llength [dict get $case extra]] > 0} {
        set extra "iextra out 0 [extra_source [dict get $case extra]]\n"
    }

    set handle [open [file join $run_dir $name.sp] w]
    puts $handle "TOUSCA search logic around the channel model, case $name

.control
pre_osdi $osdi
.endc

.param vdd=$vdd
vdd vdd 0 {vdd}
.include $root/benches/references.inc
vclk clk_s 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
rclk clk_s clk 1k
ven en_s 0 [en_source $toggles]
ren en_s en 1k

* search logic
.model to_digital adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n
.model sar d_cosim simulation=\"$cosim\"
abridge_in \[cmp en clk\] \[d_cmp d_en d_clk\] to_digital
asar \[d_cmp d_en d_clk\] \[d_fast d_cmp_en d_done d_t5 d_t4 d_t3 d_t2 d_t1 d_t0\] sar
abridge_out \[d_fast d_cmp_en d_done d_t5 d_t4 d_t3 d_t2 d_t1 d_t0\]
+ \[fast cmp_en done t5 t4 t3 t2 t1 t0\] to_analog

* channel model, its loads and the idle cell
nchannel vdd 0 en clk vref_we vref_re we re ce out buf cmp cmp_en fast t5 t4 t3 t2 t1 t0 channel
.model channel tousca_channel [join $parameters " "]
cload_out out 0 30p
cload_buf buf 0 30p
.include $root/benches/cell.inc
xcell we re ce tousca_cell rct_we=1e12
${extra}
.control
set num_threads=1
set norefvalue
tran 50n $stop
eprvcd d_clk d_en d_cmp d_fast d_cmp_en d_done d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 > $name.vcd
let stop_time = time\[length(time)-1\]
let readout = v(buf)\[length(time)-1\] - v(out)\[length(time)-1\]
let code = 32*(v(t5)\[length(time)-1\] gt 0.9) + 16*(v(t4)\[length(time)-1\] gt 0.9) + 8*(v(t3)\[length(time)-1\] gt 0.9) + 4*(v(t2)\[length(time)-1\] gt 0.9) + 2*(v(t1)\[length(time)-1\] gt 0.9) + (v(t0)\[length(time)-1\] gt 0.9)
echo \"sar: stop_time = \$&stop_time\"
echo \"sar: code = \$&code\"
echo \"sar: readout = \$&readout\"
.endc
.end"
    close $handle
    return $stop
}

# Runs the decks by name in the run folder, as many at once as there are
# cores up to 8, and returns the runs that failed.
proc run_decks {names} {
    global queue running finished broken run_dir
    set jobs 1
    catch {set jobs [exec nproc]}
    set jobs [expr {max(1, min($jobs, 8))}]
    set queue $names
    set running 0
    set finished 0
    set broken {}
    set here [pwd]
    cd $run_dir
    for {set slot 0} {$slot < $jobs} {incr slot} {
        start_next
    }
    while {$running > 0} {
        vwait finished
    }
    cd $here
    return $broken
}

proc start_next {} {
    global queue running
    if {[llength $queue] == 0} return
    set name [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set pipe [open |[list ngspice -b $name.sp 2>@1] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $pipe $name]
    incr running
}

proc collect {pipe name} {
    global run_dir running finished broken output
    append output($name) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message options]
    set handle [open [file join $run_dir $name.log] w]
    puts -nonewline $handle $output($name)
    close $handle
    unset output($name)
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set message "exit status [lindex $code 2]"
        }
        lappend broken "$name: ngspice failed ($message), see $name.log"
    }
    incr running -1
    incr finished
    start_next
}
