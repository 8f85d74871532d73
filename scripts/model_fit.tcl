# Channel model fit: figures from the fit decks and the parameters they give

namespace eval model_fit {}

# Every line that starts with "fit:" must be "fit: name = number", and no name
# may come twice, so a half-written or failed run can't pass as a short one.
proc model_fit::read_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "fit:*" $line]} continue
        if {![regexp {^fit:\s+([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)$} $line -> name value]} {
            error "garbled figure line: $line"
        }
        if {![string is double -strict $value]} {
            error "figure $name is not a number: $value"
        }
        if {[dict exists $figures $name]} {
            error "figure $name given twice"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

proc model_fit::require {figures names} {
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "missing figure $name"
        }
        lappend values [dict get $figures $name]
    }
    return $values
}

# Points are zero, 100 nA, 1 uA and 4 uA. The gain comes from 100 nA and 4 uA
# alone, so the 1 uA point stays free for the agreement figure.
proc model_fit::copy_fit {cells resistors readouts} {
    if {[llength $cells] != 4 || [llength $resistors] != 4 || [llength $readouts] != 4} {
        error "copy fit needs four points"
    }
    lassign $cells cell0 cell1 - cell3
    lassign $resistors resistor0 resistor1 - resistor3
    set span [expr {$cell3 - $cell1}]
    if {$span <= 0} {
        error "cell currents do not rise: $cells"
    }
    set gain [expr {($resistor3 - $resistor1) / $span}]
    if {$gain <= 0} {
        error "copy gain is not positive: $gain"
    }
    set resistor_current [lindex $resistors 3]
    if {$resistor_current <= 0} {
        error "no readout current at the top point"
    }
    return [dict create \
        gain $gain \
        offset [expr {$resistor0 / $gain - $cell0}] \
        r_out [expr {[lindex $readouts 3] / $resistor_current}]]
}

# Straight line through the potential errors: error at zero current and the
# fall per ampere, which the model carries as an output resistance.
proc model_fit::potential_fit {cells errors} {
    set count [llength $cells]
    if {$count < 2 || $count != [llength $errors]} {
        error "potential fit needs two or more paired points"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach x $cells y $errors {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $cells y $errors {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "potential fit needs two different currents"
    }
    set slope [expr {$sxy / $sxx}]
    set error [expr {$mean_y - $slope * $mean_x}]
    return [dict create error $error slope $slope r_we [expr {max(-$slope, 0.0)}]]
}

# Resistor current at code 32 and with each bit flipped from there: bits 0 to 4
# set (they source into OUT and lower it), bit 5 cleared. Weights come back
# as given, even when one is negative, so a dead bit shows.
proc model_fit::trim_fit {base flipped} {
    if {[llength $flipped] != 6} {
        error "trim fit needs six bits"
    }
    set weights {}
    foreach current [lrange $flipped 0 4] {
        lappend weights [expr {$base - $current}]
    }
    lappend weights [expr {[lindex $flipped 5] - $base}]
    return $weights
}

# DAC current of a code from the bit weights, zero at code 32
proc model_fit::trim_current {weights code} {
    set current [expr {-[lindex $weights 5]}]
    for {set bit 0} {$bit < 6} {incr bit} {
        if {($code >> $bit) & 1} {
            set current [expr {$current + [lindex $weights $bit]}]
        }
    }
    return $current
}

# Worst differential nonlinearity over the 63 steps, in LSB of the
# end-to-end average step, with its sign
proc model_fit::trim_dnl {weights} {
    set full [expr {[trim_current $weights 63] - [trim_current $weights 0]}]
    if {$full <= 0} {
        error "trim DAC does not rise from code 0 to 63"
    }
    set lsb [expr {$full / 63.0}]
    set worst 0.0
    for {set code 0} {$code < 63} {incr code} {
        set step [expr {[trim_current $weights [expr {$code + 1}]] - [trim_current $weights $code]}]
        set dnl [expr {$step / $lsb - 1.0}]
        if {abs($dnl) > abs($worst)} {
            set worst $dnl
        }
    }
    return $worst
}

# A supply tone of one volt at the given frequency: the real part is the
# coupling per volt, the imaginary part over 2 pi f the coupling per volt per
# second.
proc model_fit::tone_fit {real imaginary frequency {scale 1.0}} {
    if {$frequency <= 0 || $scale == 0} {
        error "tone fit needs a positive frequency and a scale"
    }
    set pi [expr {acos(-1.0)}]
    return [dict create \
        g [expr {$real / $scale}] \
        c [expr {$imaginary / (2.0 * $pi * $frequency * $scale)}]]
}

# Trip point of the comparator from strobes over a ramp down and back up:
# the input below which as many strobes read low as the run gave lows. A
# decision flipped near the trip moves it by one step, not to the far end,
# and the two directions cancel the lag of OUT behind its source.
proc model_fit::comparator_fit {inputs decisions {level 0.9}} {
    if {[llength $inputs] != [llength $decisions] || [llength $inputs] < 4} {
        error "comparator fit needs paired strobes"
    }
    set lows 0
    foreach decision $decisions {
        if {$decision < $level} {
            incr lows
        }
    }
    if {$lows == 0 || $lows == [llength $decisions]} {
        error "comparator trip outside the ramp: $lows low of [llength $decisions]"
    }
    set sorted [lsort -real $inputs]
    return [expr {([lindex $sorted [expr {$lows - 1}]] + [lindex $sorted $lows]) / 2.0}]
}

# Model against transistors: readout change from zero to 1 uA (points 0 and 2)
proc model_fit::agreement {transistor model} {
    set change [expr {[lindex $transistor 2] - [lindex $transistor 0]}]
    if {$change == 0} {
        error "no readout change on the transistors"
    }
    set model_change [expr {[lindex $model 2] - [lindex $model 0]}]
    return [expr {100.0 * ($model_change / $change - 1.0)}]
}
