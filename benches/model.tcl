# Channel model: block runs at this corner, the fit, and the model against them

set root [file normalize [pwd]]
source [file join $root scripts model_fit.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set run_dir $env(SIGNOFF_DIR)
set osdi [file join $root build model tousca_channel.osdi]
if {![file exists $osdi]} {
    puts stderr "model: $osdi is missing, run make"
    exit 1
}

# signoff's own settings for ngspice, for the decks run here
set init [open [file join $run_dir .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $init

# Runs one deck from model/ and returns its figures. ngspice's exit status is
# not enough, so an error line or a missing figure fails the bench too.
proc run_deck {name substitutions required} {
    global root run_dir
    set source [open [file join $root model $name.sp]]
    set text [string map $substitutions [read $source]]
    close $source
    set deck [open [file join $run_dir $name.sp] w]
    puts -nonewline $deck $text
    close $deck

    set log [file join $run_dir $name.log]
    set status [catch {exec ngspice -b $name.sp >& $log} message]
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$status} {
        error "$name: ngspice failed: $message"
    }
    foreach pattern {{(?n)^\s*Error\M.*$} {(?n)^.*aborted.*$} {(?n)^.*[Tt]imestep too small.*$}} {
        if {[regexp $pattern $output line]} {
            error "$name: $line"
        }
    }
    set figures [model_fit::read_figures $output]
    model_fit::require $figures $required
    return $figures
}

proc points {figures prefix} {
    return [model_fit::require $figures [lmap index {0 1 2 3} {string cat $prefix _ $index}]]
}

cd $run_dir
set vdd $env(SIGNOFF_VDD)
set blocks [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root @VDD@ $vdd]

if {[catch {
    # block runs
    set point_names {}
    foreach prefix {cell resistor readout error} {
        foreach index {0 1 2 3} {
            lappend point_names ${prefix}_$index
        }
    }
    set channel [run_deck fit_channel $blocks [concat $point_names \
        [lmap bit {0 1 2 3 4 5} {string cat trim_bit_ $bit}]]]
    set supply [run_deck fit_supply $blocks \
        {supply_current_re supply_current_im supply_potential_re supply_potential_im}]
    set strobes {}
    for {set strobe 2} {$strobe < 128} {incr strobe} {
        lappend strobes $strobe
    }
    set comparator [run_deck fit_comparator $blocks [concat \
        [lmap strobe $strobes {string cat strobe_input_ $strobe}] \
        [lmap strobe $strobes {string cat strobe_cmp_ $strobe}]]]

    # fit
    set cells [points $channel cell]
    set readouts [points $channel readout]
    set copy [model_fit::copy_fit $cells [points $channel resistor] $readouts]
    set gain [dict get $copy gain]
    set potential [model_fit::potential_fit $cells [points $channel error]]
    set weights [model_fit::trim_fit [dict get $channel resistor_0] \
        [model_fit::require $channel [lmap bit {0 1 2 3 4 5} {string cat trim_bit_ $bit}]]]
    set dnl [model_fit::trim_dnl $weights]
    lassign [model_fit::require $supply \
        {supply_current_re supply_current_im supply_potential_re supply_potential_im}] \
        current_re current_im potential_re potential_im
    set supply_current [model_fit::tone_fit $current_re $current_im 1e3 $gain]
    set supply_potential [model_fit::tone_fit $potential_re $potential_im 100e3]
    set cmp_offset [model_fit::comparator_fit \
        [model_fit::require $comparator [lmap strobe $strobes {string cat strobe_input_ $strobe}]] \
        [model_fit::require $comparator [lmap strobe $strobes {string cat strobe_cmp_ $strobe}]] \
        [expr {$vdd / 2.0}]]

    # model at the same points
    set parameters [list \
        gain=$gain \
        r_out=[dict get $copy r_out] \
        offset=[dict get $copy offset] \
        error=[dict get $potential error] \
        r_we=[dict get $potential r_we] \
        supply_g=[dict get $supply_current g] \
        supply_c=[dict get $supply_current c] \
        potential_g=[dict get $supply_potential g] \
        potential_c=[dict get $supply_potential c] \
        cmp_offset=$cmp_offset \
        vdd_fit=$vdd]
    foreach weight $weights bit {0 1 2 3 4 5} {
        lappend parameters weight$bit=[expr {max($weight, 0.0)}]
    }
    set model [run_deck agreement [list @OSDI@ $osdi @ROOT@ $root @VDD@ $vdd \
        @POINTS@ {1e12 6.5meg 650k 162k} @PARAMETERS@ [join $parameters " "]] {readout_0 readout_1 readout_2 readout_3}]
    set agreement [model_fit::agreement $readouts [points $model readout]]

    set handle [open [file join $run_dir parameters.txt] w]
    puts $handle [join $parameters \n]
    close $handle
} message]} {
    puts stderr "model: $message"
    exit 1
}

# the agreement row, then the fitted parameters
puts [format "error_pct = %.4f" $agreement]
puts [format "gain_error_pct = %.4f" [expr {100.0 * ($gain - 1.0)}]]
puts [format "offset_na = %.3f" [expr {1e9 * [dict get $copy offset]}]]
puts [format "r_out_kohm = %.3f" [expr {1e-3 * [dict get $copy r_out]}]]
puts [format "potential_error_mv = %.4f" [expr {1e3 * [dict get $potential error]}]]
puts [format "potential_slope_mv_per_ua = %.5f" [expr {1e-3 * [dict get $potential slope]}]]
foreach weight $weights bit {0 1 2 3 4 5} {
    puts [format "trim_weight%d_na = %.3f" $bit [expr {1e9 * $weight}]]
}
puts [format "trim_dnl_lsb = %.4f" $dnl]
puts [format "supply_current_na_per_v = %.4f" [expr {1e9 * [dict get $supply_current g]}]]
puts [format "supply_current_pf = %.4f" [expr {1e12 * [dict get $supply_current c]}]]
puts [format "supply_potential_mv_per_v = %.4f" [expr {1e3 * [dict get $supply_potential g]}]]
puts [format "supply_potential_ns = %.4f" [expr {1e9 * [dict get $supply_potential c]}]]
puts [format "cmp_offset_mv = %.4f" [expr {1e3 * $cmp_offset}]]
