package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts sar_bench_check.tcl]

proc case_path {name} {
    return [file join $::here cases $name]
}

# Bench runs are written here as eprvcd would dump them, from a short
# description: the EN toggles of the bench's source (rise first), for every EN
# rise the highest trial code that the comparator keeps, and the stop time.
# The other keys follow tousca_sar.sv, and a fault changes one of them: keep
# is the CMP level that keeps a bit, bus names the code bit on each of d_t5 to
# d_t0, and reset_code 0 leaves the code alone while EN is low.
set run_defaults [dict create \
    clock_rise 5e-6 period 10e-6 stop 910e-6 \
    sync_clocks 2 charge_clocks 48 quiet_clocks 16 clocks_per_bit 3 \
    fast_clocks 48 done_lag 0 keep 1 reset_code 1 bus {5 4 3 2 1 0}]

# The bridges pass an input as x from 7 ns after the source's edge and settle
# it at 15 ns. The logic's outputs and the comparator follow 1 ns after the
# edge that moves them, well inside the checker's 200 ns.
proc run_vcd {description} {
    set description [dict merge $::run_defaults $description]
    dict with description {}
    set names {d_clk d_en d_cmp d_fast d_cmp_en d_done d_t5 d_t4 d_t3 d_t2 d_t1 d_t0}
    set ids [dict create]
    foreach name $names {
        dict set ids $name [format %c [expr {33 + [dict size $ids]}]]
    }

    # inputs
    set inputs {}
    set half [expr {round($period * 0.5e12)}]
    set first [expr {round($clock_rise * 1e12) + 15000}]
    set last [expr {round($stop * 1e12)}]
    for {set edge 0} {$first + $edge * $half <= $last} {incr edge} {
        lappend inputs [list [expr {$first + $edge * $half}] d_clk [expr {$edge % 2 == 0}]]
    }
    set level 1
    foreach toggle $toggles {
        lappend inputs [list [expr {round($toggle * 1e12) + 15000}] d_en $level]
        set level [expr {!$level}]
    }
    set inputs [lsort -integer -index 0 $inputs]
    set changes [dict create]
    foreach input $inputs {
        lassign $input time name value
        dict lappend changes [expr {$time - 8000}] x[dict get $ids $name]
        dict lappend changes $time $value[dict get $ids $name]
    }

    # logic, from the reset state
    lassign {0 0 charge 0 5 0 32 0 0} en sync phase count index lag code strobe rises
    set shown {}
    foreach input [linsert $inputs 0 {0 reset 0}] {
        lassign $input time name value
        if {$name eq "d_en" && $value} {
            set en 1
            incr rises
        } elseif {$name eq "d_en"} {
            lassign {0 0 charge 0 5 0 0} en sync phase count index lag strobe
            if {$reset_code} {
                set code 32
            }
        } elseif {$name eq "d_clk" && $value} {
            set strobe [expr {$code <= [lindex $codes [expr {$rises - 1}]]}]
        } elseif {$name eq "d_clk"} {
            if {$sync >= $sync_clocks} {
                set decide 0
                switch $phase {
                    charge {
                        if {[incr count] == $charge_clocks} {
                            lassign {settle 0} phase count
                        }
                    }
                    settle {
                        if {[incr count] == $quiet_clocks} {
                            lassign {search 0 1} phase count decide
                        }
                    }
                    search {
                        if {[incr count] == $clocks_per_bit} {
                            lassign {0 1} count decide
                        }
                    }
                    finished {
                        incr lag
                    }
                }
                if {$decide} {
                    set code [expr {($code & ~(1 << $index)) | (($strobe == $keep) << $index)}]
                    if {$index == 0} {
                        set phase finished
                    } else {
                        set code [expr {$code | (1 << ($index - 1))}]
                        incr index -1
                    }
                }
            }
            if {$en} {
                set sync [expr {min($sync + 1, $sync_clocks)}]
            }
        }

        # outputs
        set running [expr {$sync >= $sync_clocks}]
        set cmp_en [expr {$running && $phase in {settle search}}]
        set outputs [list \
            d_cmp [expr {$cmp_en && $strobe}] \
            d_fast [expr {$en && $phase eq "charge" && $count < $fast_clocks}] \
            d_cmp_en $cmp_en \
            d_done [expr {$running && $phase eq "finished" && $lag >= $done_lag}]]
        foreach bit {5 4 3 2 1 0} wire $bus {
            lappend outputs d_t$bit [expr {($code >> $wire) & 1}]
        }
        if {$shown eq ""} {
            set initial $outputs
        }
        foreach {name value} $outputs {
            if {$shown ne "" && [dict get $shown $name] != $value} {
                dict lappend changes [expr {$time + 1000}] $value[dict get $ids $name]
            }
        }
        set shown $outputs
    }

    # dump
    set text "\$timescale 1 ps \$end\n"
    dict for {name id} $ids {
        append text "\$var wire 1 $id $name \$end\n"
    }
    append text "\$enddefinitions \$end\n\$dumpvars\n0[dict get $ids d_clk]\n0[dict get $ids d_en]\n"
    foreach {name value} $initial {
        append text $value[dict get $ids $name]\n
    }
    append text "\$end\n"
    foreach time [lsort -integer [dict keys $changes]] {
        append text "#$time\n[join [dict get $changes $time] \n]\n"
    }
    return $text
}

proc run_waves {run} {
    return [sar_check::read_vcd [run_vcd $run]]
}

# Runs of the bench. pass: offset 16.0 nA, stopped at 910 us on code 38.
# drop: offset 46.25 nA, EN low from 702.5 us to 727.5 us, 70 nA less sunk at
# OUT after it, stopped at 1610 us on code 22.
set pass_run [dict create toggles 22.5e-6 codes 38 stop 910e-6]
set drop_run [dict create toggles {22.5e-6 702.5e-6 727.5e-6} codes {50 22} stop 1610e-6]
set pass_offset 1.59974e-8
set drop_offset 4.6247400000000006e-8
set pass_searches [list [sar_check::search [sar_check::parameters offset $pass_offset]]]
set drop_searches [list \
    [sar_check::search [sar_check::parameters offset $drop_offset]] \
    [sar_check::search [sar_check::parameters offset $drop_offset extra -70e-9]]]
set pass_figures [dict create stop_time 910e-6 code 38]
set drop_figures [dict create stop_time 1610e-6 code 22]

# reference of the search

test reference-1 {trim DAC is zero at code 32 and spans -80 nA to 77.5 nA} -body {
    set weights [dict get [sar_check::parameters] weights]
    lmap code {0 31 32 33 63} {format %.1f [expr {1e9 * [sar_check::trim_current $weights $code]}]}
} -result {-80.0 -2.5 0.0 2.5 77.5}

test reference-2 {zero offset without leaks sits exactly on the trip of code 32, which reads low} -body {
    sar_check::search [sar_check::parameters offset 0 g_leak 0]
} -result {16 24 28 30 31 31}

test reference-3 {leaks of 1 nS move zero offset one code up} -body {
    list [lindex [sar_check::search [sar_check::parameters offset 0]] end] \
        [lindex [sar_check::search [sar_check::parameters offset 0 g_leak 1e-9]] end]
} -result {32 33}

test reference-4 {far above the range gives 63, far below gives 0} -body {
    list [lindex [sar_check::search [sar_check::parameters offset 1e-6]] end] \
        [lindex [sar_check::search [sar_check::parameters offset -1e-6]] end]
} -result {63 0}

test reference-5 {trial codes of a known run} -body {
    sar_check::search [sar_check::parameters offset $pass_offset]
} -result {48 40 36 38 39 38}

test reference-6 {just either side of every boundary gives the codes on that side} -body {
    set parameters [sar_check::parameters]
    set wrong {}
    for {set code 1} {$code < 64} {incr code} {
        set trip [sar_check::boundary $parameters $code]
        set below [lindex [sar_check::search [dict replace $parameters offset [expr {$trip - 0.1e-9}]]] end]
        set above [lindex [sar_check::search [dict replace $parameters offset [expr {$trip + 0.1e-9}]]] end]
        if {$below != $code - 1 || $above != $code} {
            lappend wrong $code
        }
    }
    set wrong
} -result {}

test reference-7 {comparator offset and gain move the boundaries} -body {
    set base [sar_check::boundary [sar_check::parameters] 40]
    list \
        [format %.2f [expr {1e9 * ([sar_check::boundary [sar_check::parameters cmp_offset 1e-3] 40] - $base)}]] \
        [format %.2f [expr {1e9 * [sar_check::boundary [sar_check::parameters gain 0.5 g_leak 0] 40]}]]
} -result {5.00 40.00}

test reference-8 {current sunk at OUT adds to the offset} -body {
    list [lindex [sar_check::search [sar_check::parameters offset 13.4e-9 extra 10e-9]] end] \
        [lindex [sar_check::search [sar_check::parameters offset 23.4e-9]] end]
} -result {41 41}

test reference-9 {margin is the closest trial to the trip} -body {
    format %.3f [expr {1e3 * [sar_check::margin [sar_check::parameters offset 16.2e-9 g_leak 0]]}]
} -result 0.240

test reference-10 {an unknown parameter is an error} -body {
    sar_check::parameters ofset 1e-9
} -returnCodes error -result {unknown parameter ofset}

test reference-11 {a weight replaces its own bit only} -body {
    dict get [sar_check::parameters weight5 85e-9 weight0 2e-9] weights
} -result {2e-9 5e-9 10e-9 20e-9 40e-9 85e-9}

test reference-12 {model defaults come from the Verilog-A parameters} -body {
    set text "  parameter real gain = 1.0 from (0:inf);\n  parameter real r_out = 200e3 from (0:inf);\n"
    foreach name {offset cmp_offset} {
        append text "  parameter real $name = 0;\n"
    }
    foreach bit {0 1 2 3 4 5} weight {2.5e-9 5e-9 10e-9 20e-9 40e-9 80e-9} {
        append text "  parameter real weight$bit = $weight from \[0:inf);\n"
    }
    append text "  parameter real g_leak = 1e-12 from (0:inf);\n"
    dict get [sar_check::model_defaults $text] g_leak
} -result 1e-12

test reference-13 {a model without one of them is an error} -body {
    sar_check::model_defaults "parameter real gain = 1.0;"
} -returnCodes error -result {model gives no default for r_out}

# reading a run

test read-1 {a known run reads, with its figures} -setup {
    set handle [file tempfile vcd_path sar_pass.vcd]
    puts -nonewline $handle [run_vcd $pass_run]
    close $handle
} -body {
    lassign [sar_check::read_run $vcd_path [case_path sar_pass.log] 910e-6] waves figures
    list [lsort [dict keys $waves]] $figures
} -cleanup {
    file delete $vcd_path
} -result {{d_clk d_cmp d_cmp_en d_done d_en d_fast d_t0 d_t1 d_t2 d_t3 d_t4 d_t5} {stop_time 0.00091 code 38.0}}

test read-2 {a missing output is an error} -body {
    sar_check::read_run [case_path sar_none.vcd] [case_path sar_pass.log] 910e-6
} -returnCodes error -match glob -result {missing file *sar_none.vcd}

test read-3 {a progress line in the dump is an error} -body {
    set lines [split [run_vcd $pass_run] \n]
    sar_check::read_vcd [join [linsert $lines 40 " Reference value :  4.25170e-04"] \n]
} -returnCodes error -result {garbled VCD line 41: Reference value :  4.25170e-04}

test read-4 {an aborted run is an error} -body {
    sar_check::read_log [sar_check::read_file [case_path sar_aborted.log]] 910e-6
} -returnCodes error -match glob -result {ngspice: doAnalyses: TRAN:  Timestep too small*}

test read-5 {a log cut off before its figures is an error} -body {
    sar_check::read_log [sar_check::read_file [case_path sar_cut.log]] 910e-6
} -returnCodes error -result {missing figure stop_time}

test read-6 {a run that stopped short is an error} -body {
    sar_check::read_log "sar: stop_time = 0.0005\nsar: code = 38\n" 910e-6
} -returnCodes error -result {run stopped at 500.000 us of 910.000 us}

test read-7 {a VCD without its header or a signal is an error} -body {
    set text [run_vcd $pass_run]
    list [catch {sar_check::read_vcd [string range $text [string first {$dumpvars} $text] end]} message] $message \
        [catch {sar_check::read_vcd [string map {d_done d_finished} $text]} message] $message
} -result {1 {VCD has no $enddefinitions} 1 {VCD lacks d_done}}

test read-8 {an empty output is an error} -body {
    sar_check::read_vcd ""
} -returnCodes error -result {VCD has no $enddefinitions}

test read-9 {a time stamp that goes back is an error} -body {
    sar_check::read_vcd [string map {#5015000\n #4015000\n} [run_vcd $pass_run]]
} -returnCodes error -result {VCD time goes back at line 31: #4015000}

# verdicts

test judge-1 {the known run passes} -body {
    sar_check::judge [run_waves $pass_run] $pass_figures $pass_searches
} -result {}

test judge-2 {a run with EN dropped in the search and raised again passes} -body {
    sar_check::judge [run_waves $drop_run] $drop_figures $drop_searches
} -result {}

test judge-3 {swapped trim bits give the wrong code} -body {
    sar_check::judge [run_waves [dict replace $pass_run bus {5 4 3 2 0 1}]] [dict replace $pass_figures code 37] $pass_searches
} -result {{code: code 37 at the end, expected code 38} {trim: went to code 37 at 770.016 us (falling edge 75 after EN rose), expected code 38 at 770.015 us (falling edge 75 after EN rose)}}

test judge-4 {DONE one clock late is caught} -body {
    sar_check::judge [run_waves [dict replace $pass_run done_lag 1]] $pass_figures $pass_searches
} -result {{done: went to 1 at 840.016 us (falling edge 82 after EN rose), expected 1 at 830.015 us (falling edge 81 after EN rose)}}

test judge-5 {FAST one clock short is caught} -body {
    sar_check::judge [run_waves [dict replace $pass_run fast_clocks 47]] $pass_figures $pass_searches
} -result {{fast: went to 0 at 510.016 us (falling edge 49 after EN rose), expected 0 at 520.015 us (falling edge 50 after EN rose)}}

test judge-6 {inverted decisions are caught} -body {
    sar_check::judge [run_waves [dict replace $pass_run keep 0]] [dict replace $pass_figures code 0] $pass_searches
} -result {{code: code 0 at the end, expected code 38} {trim: went to code 16 at 680.016 us (falling edge 66 after EN rose), expected code 48 at 680.015 us (falling edge 66 after EN rose)}}

test judge-7 {a search that keeps its code through EN low is caught though its end code is right} -body {
    sar_check::judge [run_waves [dict replace $drop_run reset_code 0]] $drop_figures $drop_searches
} -result {{trim: went to code 16 at 1380.016 us (falling edge 66 after EN rose), expected code 32 at 702.515 us}}

test judge-8 {the known run judged against a neighbouring offset fails} -body {
    sar_check::judge [run_waves $pass_run] $pass_figures \
        [list [sar_check::search [sar_check::parameters offset [expr {$pass_offset + 2.5e-9}]]]]
} -match glob -result {{code: code 38 at the end, expected code 39} *}

test judge-9 {the model's trim inputs must agree with the logic} -body {
    sar_check::judge [run_waves $pass_run] [dict replace $pass_figures code 36] $pass_searches
} -result {{code: the model's trim inputs read 36, the logic gives 38}}

test judge-10 {a run that ends before DONE fails} -body {
    sar_check::judge [run_waves $pass_run] [dict replace $pass_figures stop_time 800e-6] $pass_searches
} -result {{done: the run ended 800.000 us after 77 of 81 falling edges}}

test judge-11 {a run with more EN rises than the case is caught} -body {
    sar_check::judge [run_waves $drop_run] $drop_figures [lrange $drop_searches 0 0]
} -result {{en: rose 2 times, the case has 1}}

test judge-12 {a release that takes one clock more to synchronise shifts every output} -body {
    sar_check::judge [run_waves [dict replace $pass_run sync_clocks 3]] $pass_figures $pass_searches
} -result {{fast: went to 0 at 530.016 us (falling edge 51 after EN rose), expected 0 at 520.015 us (falling edge 50 after EN rose)} {cmp_en: went to 1 at 530.016 us (falling edge 51 after EN rose), expected 1 at 520.015 us (falling edge 50 after EN rose)} {done: went to 1 at 840.016 us (falling edge 82 after EN rose), expected 1 at 830.015 us (falling edge 81 after EN rose)} {trim: went to code 48 at 690.016 us (falling edge 67 after EN rose), expected code 48 at 680.015 us (falling edge 66 after EN rose)} {trim: changed to code 38 after DONE, at 840.016 us (falling edge 82 after EN rose)}}

cleanupTests
