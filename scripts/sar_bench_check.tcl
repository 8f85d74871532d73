# Search logic bench: the search on the model's static transfer, and the reading and judging of each run

namespace eval sar_check {
    variable signals {d_clk d_en d_fast d_cmp_en d_done d_t5 d_t4 d_t3 d_t2 d_t1 d_t0}
    variable tolerance 200e-9
    variable fast_edge 50
    variable settle_edge 66
    variable edges_per_bit 3
    variable done_edge 81
}

# Parameters of the reference, with any of them replaced; weight0 to weight5
# replace one trim weight. extra is a current sunk at OUT by the bench itself,
# in parallel with the model's readout.
proc sar_check::parameters {args} {
    set parameters [dict create gain 1.0 r_out 200e3 offset 0.0 cmp_offset 0.0 \
        weights {2.5e-9 5e-9 10e-9 20e-9 40e-9 80e-9} g_leak 1e-12 v_we 1.3 extra 0.0]
    foreach {name value} $args {
        if {[regexp {^weight([0-5])$} $name -> bit]} {
            dict set parameters weights [lreplace [dict get $parameters weights] $bit $bit $value]
            continue
        }
        if {![dict exists $parameters $name]} {
            error "unknown parameter $name"
        }
        dict set parameters $name $value
    }
    if {[llength [dict get $parameters weights]] != 6} {
        error "six trim weights are needed"
    }
    return $parameters
}

# Defaults of the model parameters that the reference uses, from the
# Verilog-A source, so the reference follows the model as it is built.
proc sar_check::model_defaults {text} {
    set result {}
    foreach name {gain r_out offset cmp_offset weight0 weight1 weight2 weight3 weight4 weight5 g_leak} {
        if {![regexp "parameter\\s+real\\s+$name\\s*=\\s*(\[^\\s;\]+)" $text -> value]
            || ![string is double -strict $value]} {
            error "model gives no default for $name"
        }
        lappend result $name $value
    }
    return $result
}

# trim DAC, offset binary about code 32
proc sar_check::trim_current {weights code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "trim code out of range: $code"
    }
    set current [expr {-[lindex $weights 5]}]
    for {set bit 0} {$bit < 6} {incr bit} {
        if {($code >> $bit) & 1} {
            set current [expr {$current + [lindex $weights $bit]}]
        }
    }
    return $current
}

# BUF - OUT at rest for a code. The model's leaks (g_leak) are kept in: the WE
# loop's output current includes the leak at WE, which the mirror copies, and
# OUT leaks through the resistor too. At 1 nS they would add about 2.6 nA at
# 1.3 V, one LSB, and move every code boundary by one.
proc sar_check::readout {parameters code} {
    dict with parameters {}
    set sink [expr {$gain * ($offset + $g_leak * $v_we) + $extra - [trim_current $weights $code]}]
    return [expr {$r_out * ($sink + $g_leak * $v_we) / (1.0 + $g_leak * $r_out)}]
}

# Code after each of the six decisions, bit 5 first. A bit is kept while OUT
# is below BUF by more than the comparator's offset.
proc sar_check::search {parameters} {
    set threshold [dict get $parameters cmp_offset]
    set code 32
    set codes {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        if {[readout $parameters $code] <= $threshold} {
            set code [expr {$code & ~(1 << $bit)}]
        }
        if {$bit > 0} {
            set code [expr {$code | (1 << ($bit - 1))}]
        }
        lappend codes $code
    }
    return $codes
}

# Offset at which the comparator trips with the given code: above it the
# search keeps that code, below it the code beneath.
proc sar_check::boundary {parameters code} {
    dict with parameters {}
    set trip [expr {$cmp_offset * (1.0 + $g_leak * $r_out) / $r_out}]
    return [expr {($trip - $g_leak * $v_we * (1.0 + $gain) - $extra \
        + [trim_current $weights $code]) / $gain}]
}

# Smallest distance of a trial from the comparator's trip, in volts at the
# comparator. Shows how close a case runs to a boundary.
proc sar_check::margin {parameters} {
    set threshold [dict get $parameters cmp_offset]
    set smallest Inf
    foreach code [concat 32 [lrange [search $parameters] 0 4]] {
        set smallest [expr {min($smallest, abs([readout $parameters $code] - $threshold))}]
    }
    return $smallest
}

proc sar_check::read_file {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Events of the logic's one-bit nodes from ngspice's eprvcd: a dict from node
# name to a list of {seconds value}, in time order. Anything that is not
# plain VCD of one-bit wires is an error.
proc sar_check::read_vcd {text} {
    variable signals
    set names [dict create]
    set lines [split $text \n]
    set count [llength $lines]
    set index 0
    set header ""
    for {} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        append header " " $line
        if {[string match {*$enddefinitions*} $line]} {
            incr index
            break
        }
    }
    if {![string match {*$enddefinitions*} $header]} {
        error "VCD has no \$enddefinitions"
    }
    if {![regexp {\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end} $header -> amount unit]} {
        error "VCD has no readable \$timescale"
    }
    set scale [expr {$amount * [dict get {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]}]
    foreach {- code name} [regexp -all -inline {\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end} $header] {
        dict set names $code $name
    }

    set waves [dict create]
    dict for {code name} $names {
        dict set waves $name {}
    }
    set time 0
    for {} {$index < $count} {incr index} {
        set line [string trim [lindex $lines $index]]
        if {$line eq "" || $line in {{$dumpvars} {$end}}} continue
        if {[regexp {^#(\d+)$} $line -> stamp]} {
            if {$stamp < $time} {
                error "VCD time goes back at line [expr {$index + 1}]: $line"
            }
            set time $stamp
            continue
        }
        if {[regexp {^([01xXzZ])(\S+)$} $line -> value code] && [dict exists $names $code]} {
            dict lappend waves [dict get $names $code] \
                [list [expr {$time * $scale}] [string tolower $value]]
            continue
        }
        error "garbled VCD line [expr {$index + 1}]: $line"
    }
    foreach name $signals {
        if {![dict exists $waves $name]} {
            error "VCD lacks $name"
        }
        if {[llength [dict get $waves $name]] == 0} {
            error "VCD has no value for $name"
        }
    }
    return $waves
}

# Figures from an ngspice log: every "sar:" line must read "sar: name = number"
# once. A line that shows a failed or stalled run is an error, as is a run
# that stopped short of the time asked for.
proc sar_check::read_log {text stop} {
    set figures [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^Error\M|aborted|[Tt]imestep too small|[Ff]atal} $line]} {
            error "ngspice: $line"
        }
        if {![string match "sar:*" $line]} continue
        if {![regexp {^sar:\s+([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)$} $line -> name value]
            || ![string is double -strict $value]} {
            error "garbled figure line: $line"
        }
        if {[dict exists $figures $name]} {
            error "figure $name given twice"
        }
        dict set figures $name [expr {double($value)}]
    }
    foreach name {stop_time code} {
        if {![dict exists $figures $name]} {
            error "missing figure $name"
        }
    }
    if {[dict get $figures stop_time] < $stop * (1.0 - 1e-6)} {
        error [format "run stopped at %.3f us of %.3f us" \
            [expr {1e6 * [dict get $figures stop_time]}] [expr {1e6 * $stop}]]
    }
    return $figures
}

proc sar_check::read_run {vcd_path log_path stop} {
    set figures [read_log [read_file $log_path] $stop]
    set waves [read_vcd [read_file $vcd_path]]
    return [list $waves $figures]
}

# Times at which a node settles at a new 0 or 1. A passage through x
# between equal values is no edge.
proc sar_check::transitions {events} {
    set result {}
    set state ""
    foreach event $events {
        lassign $event time value
        if {$value ni {0 1}} continue
        if {$value ne $state} {
            lappend result [list $time $value]
            set state $value
        }
    }
    return $result
}

proc sar_check::falling_edges {events} {
    set result {}
    set first 1
    foreach event [transitions $events] {
        lassign $event time value
        if {$value == 0 && !$first} {
            lappend result $time
        }
        set first 0
    }
    return $result
}

# the trim bus as codes, one event for every time stamp that moves a bit
proc sar_check::code_events {waves} {
    set changes [dict create]
    foreach bit {5 4 3 2 1 0} {
        foreach event [dict get $waves d_t$bit] {
            lassign $event time value
            dict lappend changes $time [list $bit $value]
        }
    }
    set bits [dict create 5 x 4 x 3 x 2 x 1 x 0 x]
    set result {}
    foreach time [lsort -real [dict keys $changes]] {
        foreach change [dict get $changes $time] {
            dict set bits {*}$change
        }
        set code 0
        dict for {bit value} $bits {
            if {$value ni {0 1}} {
                set code x
                break
            }
            set code [expr {$code | ($value << $bit)}]
        }
        lappend result [list $time $code]
    }
    return $result
}

# value of an event list just after a time
proc sar_check::value_at {events time} {
    set value x
    foreach event $events {
        if {[lindex $event 0] > $time} break
        set value [lindex $event 1]
    }
    return $value
}

# changes after a time, from a known start value
proc sar_check::changes_after {events time start} {
    set result {}
    set state $start
    foreach event $events {
        lassign $event at value
        if {$at <= $time || $value eq $state} continue
        lappend result $event
        set state $value
    }
    return $result
}

proc sar_check::where {time rises falls} {
    variable tolerance
    set rise ""
    foreach candidate $rises {
        if {$candidate <= $time + $tolerance} {
            set rise $candidate
        }
    }
    set text [format "%.3f us" [expr {$time * 1e6}]]
    if {$rise eq ""} {
        return $text
    }
    set number 0
    foreach fall $falls {
        if {$fall <= $rise} continue
        incr number
        if {abs($time - $fall) <= $tolerance} {
            return "$text (falling edge $number after EN rose)"
        }
        if {$fall > $time} break
    }
    return $text
}

proc sar_check::show {name value} {
    if {$name eq "trim"} {
        return "code $value"
    }
    return $value
}

# First difference between expected and seen changes of one output
proc sar_check::compare {name seen expected rises falls} {
    variable tolerance
    foreach actual $seen wanted $expected {
        if {$actual eq ""} {
            lassign $wanted time value
            return "$name: no change to [show $name $value] at [where $time $rises $falls]"
        }
        lassign $actual time value
        if {$wanted eq ""} {
            return "$name: went to [show $name $value] at [where $time $rises $falls], not expected"
        }
        lassign $wanted wanted_time wanted_value
        if {$value ne $wanted_value || abs($time - $wanted_time) > $tolerance} {
            return "$name: went to [show $name $value] at [where $time $rises $falls],\
                expected [show $name $wanted_value] at [where $wanted_time $rises $falls]"
        }
    }
    return ""
}

# Verdict of one run: a list of problems, empty when the run passes. searches
# holds the expected codes after the six decisions for every EN rise in turn.
# Checking starts at the first EN rise, because the state before the
# first clock edge under EN low belongs to the reset test, not to this bench.
proc sar_check::judge {waves figures searches} {
    variable tolerance
    variable fast_edge
    variable settle_edge
    variable edges_per_bit
    variable done_edge
    set stop [dict get $figures stop_time]
    set falls [falling_edges [dict get $waves d_clk]]

    set rises {}
    set drops {}
    foreach event [lrange [transitions [dict get $waves d_en]] 0 end] {
        lassign $event time value
        if {$value == 1} {
            lappend rises $time
        } elseif {[llength $rises] > 0} {
            lappend drops $time
        }
    }
    if {[llength $rises] == 0} {
        return [list "en: never rose"]
    }
    if {[llength $rises] != [llength $searches]} {
        return [list "en: rose [llength $rises] times, the case has [llength $searches]"]
    }
    if {[llength $drops] >= [llength $rises]} {
        return [list "en: low at the end of the run"]
    }
    set start [expr {[lindex $rises 0] - $tolerance}]

    # expected changes, segment by segment
    set expected [dict create fast {} cmp_en {} done {} trim {}]
    set last_done ""
    foreach rise $rises drop $drops codes $searches {
        set end [expr {$drop eq "" ? $stop : $drop}]
        set edges {}
        foreach fall $falls {
            if {$fall > $rise && $fall < $end} {
                lappend edges $fall
            }
        }
        set edge_count [llength $edges]
        dict lappend expected fast [list $rise 1]
        if {$edge_count >= $fast_edge} {
            set charged [lindex $edges [expr {$fast_edge - 1}]]
            dict lappend expected fast [list $charged 0]
            dict lappend expected cmp_en [list $charged 1]
        } elseif {$drop ne ""} {
            dict lappend expected fast [list $drop 0]
        }
        for {set decision 0} {$decision < 6} {incr decision} {
            set number [expr {$settle_edge + $edges_per_bit * $decision}]
            if {$edge_count < $number} break
            dict lappend expected trim [list [lindex $edges [expr {$number - 1}]] [lindex $codes $decision]]
        }
        if {$edge_count >= $done_edge} {
            set done_time [lindex $edges [expr {$done_edge - 1}]]
            set last_done $done_time
            dict lappend expected cmp_en [list $done_time 0]
            dict lappend expected done [list $done_time 1]
        }
        if {$drop ne ""} {
            dict lappend expected cmp_en [list $drop 0]
            dict lappend expected done [list $drop 0]
            dict lappend expected trim [list $drop 32]
        } elseif {$edge_count < $done_edge} {
            return [list "done: the run ended [format %.3f [expr {$stop * 1e6}]] us after\
                $edge_count of $done_edge falling edges"]
        }
    }

    set seen [dict create \
        fast [dict get $waves d_fast] \
        cmp_en [dict get $waves d_cmp_en] \
        done [dict get $waves d_done] \
        trim [code_events $waves]]
    set problems {}

    # final code
    set code [value_at [dict get $seen trim] $stop]
    set wanted [lindex $searches end end]
    if {$code ne $wanted} {
        lappend problems "code: [show trim $code] at the end, expected [show trim $wanted]"
    }
    if {[dict get $figures code] != $code} {
        lappend problems "code: the model's trim inputs read [expr {int([dict get $figures code])}],\
            the logic gives $code"
    }

    # reset state before the first rise, then every change after it
    foreach name {fast cmp_en done trim} {
        set initial [expr {$name eq "trim" ? 32 : 0}]
        set events [dict get $seen $name]
        set before [value_at $events $start]
        if {$before ne $initial} {
            lappend problems "$name: [show $name $before] before EN rose, expected [show $name $initial]"
            continue
        }
        set wanted [changes_after [dict get $expected $name] $start $initial]
        set message [compare $name [changes_after $events $start $initial] $wanted $rises $falls]
        if {$message ne ""} {
            lappend problems $message
        }
    }

    # TRIM after DONE
    if {$last_done ne ""} {
        set after [changes_after [dict get $seen trim] [expr {$last_done + $tolerance}] \
            [value_at [dict get $seen trim] [expr {$last_done + $tolerance}]]]
        if {[llength $after] > 0} {
            lassign [lindex $after 0] time value
            lappend problems "trim: changed to [show trim $value] after DONE, at [where $time $rises $falls]"
        }
    }
    return $problems
}
