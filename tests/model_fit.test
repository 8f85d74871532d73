package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_fit.tcl]

proc read_case {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-12)}
}

proc case_points {prefix} {
    set figures [model_fit::read_figures [read_case model_fit_channel.log]]
    model_fit::require $figures [lmap index {0 1 2 3} {string cat $prefix _ $index}]
}

# known channel: 0.98 of the cell current from 100 nA to 4 uA, -10 nA at zero, 200 kOhm
test fit-1 {the channel log gives gain, offset and resistor} -body {
    set copy [model_fit::copy_fit [case_points cell] [case_points resistor] [case_points readout]]
    list [near [dict get $copy gain] 0.98] [near [dict get $copy offset] [expr {-10e-9 / 0.98}]] \
        [near [dict get $copy r_out] 200e3 1e-6]
} -result {1 1 1}

test fit-2 {gain ignores the 1 uA point, which the agreement is judged at} -body {
    set resistors [lreplace [case_points resistor] 2 2 2e-6]
    dict get [model_fit::copy_fit [case_points cell] $resistors [case_points readout]] gain
} -match glob -result 0.98*

test fit-3 {a copy falling with current is an error, not a negative gain} -body {
    model_fit::copy_fit {0 1e-7 1e-6 4e-6} {0 1e-7 1e-6 -4e-6} {0 0.02 0.2 0.8}
} -returnCodes error -match glob -result {copy gain is not positive*}

test fit-4 {potential line: 20 uV at zero falling 10 mV per milliampere} -body {
    set line [model_fit::potential_fit {0 1e-6 2e-6 4e-6} {20e-6 10e-6 0 -20e-6}]
    list [near [dict get $line error] 20e-6] [near [dict get $line slope] -10.0] \
        [near [dict get $line r_we] 10.0]
} -result {1 1 1}

test fit-5 {a potential rising with current gives no negative resistance} -body {
    dict get [model_fit::potential_fit {0 4e-6} {0 40e-6}] r_we
} -result 0.0

test fit-6 {trim weights from single-bit runs, bit 5 cleared} -body {
    lmap weight [model_fit::trim_fit -10e-9 {-12.5e-9 -15e-9 -20e-9 -30e-9 -50e-9 70e-9}] {
        format %.3g $weight
    }
} -result {2.5e-09 5e-09 1e-08 2e-08 4e-08 8e-08}

test fit-7 {ideal binary weights have no nonlinearity} -body {
    expr {abs([model_fit::trim_dnl {2.5e-9 5e-9 10e-9 20e-9 40e-9 80e-9}]) < 1e-9}
} -result 1

# Bit 3 one unit short leaves a missing code at its own carry (-1.00) and a
# double step at bit 4's (+1.03), and the larger one wins. One unit long turns
# the two round, so the sign of the worst step follows.
test fit-8 {bit 3 one unit short: the double step at bit 4's carry is the worst} -body {
    format %.3f [model_fit::trim_dnl {2.5e-9 5e-9 10e-9 17.5e-9 40e-9 80e-9}]
} -result 1.032

test fit-9 {a bit one unit long: the missing code at the next carry is the worst} -body {
    list [format %.3f [model_fit::trim_dnl {2.5e-9 5e-9 10e-9 22.5e-9 40e-9 80e-9}]] \
        [format %.3f [model_fit::trim_dnl {2.5e-9 5e-9 12.5e-9 20e-9 40e-9 80e-9}]]
} -result {-1.000 -1.000}

test fit-10 {code 32 is zero and code 63 is 31 units up} -body {
    set weights {2.5e-9 5e-9 10e-9 20e-9 40e-9 80e-9}
    list [model_fit::trim_current $weights 32] [format %.4g [model_fit::trim_current $weights 63]] \
        [format %.4g [model_fit::trim_current $weights 0]]
} -result {0.0 7.75e-08 -8e-08}

test fit-11 {tone fit: real part per volt, imaginary part per volt per second} -body {
    set pi [expr {acos(-1.0)}]
    set tone [model_fit::tone_fit -2e-9 [expr {2 * $pi * 1e3 * 1e-12}] 1e3 0.5]
    list [near [dict get $tone g] -4e-9] [near [dict get $tone c] 2e-12]
} -result {1 1}

test fit-12 {comparator trip from the count of low strobes, either ramp order} -body {
    set inputs {-3e-4 -2e-4 -1e-4 1e-4 2e-4 3e-4}
    set up [model_fit::comparator_fit $inputs {0 0 0 1.8 1.8 1.8}]
    set down [model_fit::comparator_fit [lreverse $inputs] {1.8 1.8 1.8 0 0 0}]
    list [near $up 0.0 1] [near $down 0.0 1]
} -result {1 1}

test fit-13 {a comparator tripping high on OUT above BUF gives no trip near zero} -body {
    set inputs {-3e-4 -2e-4 -1e-4 1e-4 2e-4 3e-4}
    model_fit::comparator_fit $inputs {0 1.8 1.8 1.8 1.8 1.8}
} -result -0.00025

test fit-14 {a comparator that never flips is an error} -body {
    model_fit::comparator_fit {-3e-4 -2e-4 2e-4 3e-4} {0 0 0 0}
} -returnCodes error -match glob -result {comparator trip outside the ramp*}

test fit-15 {agreement: model 1% low on the change from zero to 1 uA} -body {
    format %.3f [model_fit::agreement {-0.002 0.0176 0.198 0.782} {-0.001 0.0186 0.197 0.781}]
} -result -1.000

test fit-16 {a garbled figure line is an error} -body {
    model_fit::read_figures [read_case model_fit_garbled.log]
} -returnCodes error -result {garbled figure line: fit: resistor_0 =}

test fit-17 {a figure missing from a run is an error} -body {
    model_fit::require [model_fit::read_figures [read_case model_fit_channel.log]] {cell_3 trim_bit_0}
} -returnCodes error -result {missing figure trim_bit_0}

test fit-18 {a figure given twice is an error} -body {
    model_fit::read_figures "fit: cell_0 = 1\nfit: cell_0 = 2"
} -returnCodes error -result {figure cell_0 given twice}

test fit-19 {a missing log reads as no figures, so every required one is missing} -body {
    model_fit::require [model_fit::read_figures ""] {readout_0}
} -returnCodes error -result {missing figure readout_0}

cleanupTests
