# Reading of the tousca_sar_reset output for the sar_reset bench.

# Every line must be a run line or the total line. Anything else, a missing
# total, a run that is missing or twice, or totals that do not add up is an
# error, so a cut or garbled log can never pass as a count.
proc sar_reset_counts {text} {
    set integer {(0|[1-9][0-9]*)}
    set run_pattern "^run $integer start (unknown seed none|random seed \[0-9\]+) sampled_bits $integer unknown_bits $integer released_clocks $integer\$"
    set total_pattern "^total runs $integer random_starts $integer sampled_bits $integer unknown_bits $integer\$"

    set runs [dict create]
    set total {}
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp $run_pattern $line -> index start sampled unknown released]} {
            if {[dict exists $runs $index]} {
                error "run $index reported twice (line $line_number)"
            }
            dict set runs $index [list [string match random* $start] $sampled $unknown]
            continue
        }
        if {[regexp $total_pattern $line -> run_count random_count sampled unknown]} {
            if {$total ne ""} {
                error "total reported twice (line $line_number)"
            }
            set total [list $run_count $random_count $sampled $unknown]
            continue
        }
        error "unparsed line $line_number: $line"
    }

    if {$total eq ""} {
        error "no total line"
    }
    lassign $total run_count random_count sampled_total unknown_total

    # runs against the total
    if {$run_count == 0} {
        error "total reports no run"
    }
    if {[dict size $runs] != $run_count} {
        error "total reports $run_count runs, [dict size $runs] run lines found"
    }
    set random_sum 0
    set sampled_sum 0
    set unknown_sum 0
    for {set index 0} {$index < $run_count} {incr index} {
        if {![dict exists $runs $index]} {
            error "run $index missing"
        }
        lassign [dict get $runs $index] random sampled unknown
        if {$unknown > $sampled} {
            error "run $index reports $unknown unknown bits of $sampled sampled"
        }
        incr random_sum $random
        incr sampled_sum $sampled
        incr unknown_sum $unknown
    }
    if {$random_sum != $random_count} {
        error "total reports $random_count random starts, runs hold $random_sum"
    }
    if {$sampled_sum != $sampled_total || $unknown_sum != $unknown_total} {
        error "totals $sampled_total sampled and $unknown_total unknown, runs add up to $sampled_sum and $unknown_sum"
    }

    return [dict create runs $run_count random_starts $random_count \
        sampled_bits $sampled_total unknown_bits $unknown_total]
}

# figures as the bench prints them
proc sar_reset_figures {counts} {
    return "unknown_bits = [dict get $counts unknown_bits]\nsampled_bits = [dict get $counts sampled_bits]"
}
