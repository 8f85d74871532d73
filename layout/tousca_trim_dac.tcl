# TOUSCA trim DAC, placed from the kit's generated devices

# The PMOS units (w = 2, l = 20, one finger each) stand in an 11 by 9 array
# with a ring of dummies. Bit 0 holds the centre and every other group is
# placed in pairs mirrored through it, so all eight groups share one centroid.
# Sources drop onto an n+ tap line under each row, drains leave on metal2
# jogs to metal3 lines over the gates, and the metal3 lines land on metal2
# buses under the array. Units are um.

drc off
units microns
snap internal
load tousca_trim_dac
source [file join [file dirname [info script]] paint.tcl]

# via stacks on small pads
proc via12 {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via23 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via13 {x y} {
    via12 $x $y
    via23 $x $y
}
proc via34 {x y0 y1 x1} {
    rect via3 [expr {$x + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}
# metal3 line of width 0.4 centred on x
proc vline3 {x y0 y1} {
    rect m3 [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.2}]
}

set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8
set unit {w 2 l 20 nf 1 guard 0 topc 1 botc 0}

# floor plan
set px 22.5                   ;# column pitch
set py 3.6                    ;# row pitch
set left -20.0
set right 247.0
set top 95.0
set xl -11.25                 ;# ring centre lines, left and right
set xr [expr {10 * $px + 11.25}]

# unit geometry about the generated cell's origin (topc only)
set strip_in 10.03
set strip_out 10.26
set strip_c 10.145
set p_diff {-1.18 0.82}
set n_diff {-1.155 0.845}
set p_gate {1.025 1.255}
set n_gate {1.005 1.235}
set gate_x 9.98

# bus rows under the array, metal2, 0.5 tall
set bus_y {OUT 23.0 n1 24.0 s0 25.0 s1 26.0 s2 27.0 s3 28.0 s4 29.0 s5 30.0}
# metal3 line of each drain net, from the column's centre
set line_dx {s5 8.5 s4 7.5 s3 6.5 s2 5.5 s1 4.5 s0 3.5 n1 2.5}

# PMOS array
# Rows 1 to 11 and columns 1 to 9 are active, row 0, row 12 and columns 0
# and 10 are dummies. R is the reference leg (drain on the gate line), F the
# four units that feed the NMOS diode, digits the bits, D a dummy.
set pattern {
    {5 5 5 5 2 R R R R}
    {R R 5 5 3 R R 4 4}
    {R R R R 4 4 4 5 5}
    {3 F R R R 5 5 5 5}
    {R 3 3 1 5 5 5 2 4}
    {5 4 4 F 0 F 4 4 5}
    {4 2 5 5 5 1 3 3 R}
    {5 5 5 5 R R R F 3}
    {5 5 4 4 4 R R R R}
    {4 4 R R 3 5 5 R R}
    {R R R R 2 5 5 5 5}
}
set ring_bottom 32.0
set ya [expr {$ring_bottom + 1.75}]
set ring_top [expr {$ya + 12 * $py + 1.85}]
set reach {}

for {set r 0} {$r <= 12} {incr r} {
    set y [expr {$ya + $r * $py}]
    for {set c 0} {$c <= 10} {incr c} {
        set x [expr {$c * $px}]
        set xs [expr {$x - $strip_c}]
        set xd [expr {$x + $strip_c}]
        if {$r == 0 || $r == 12 || $c == 0 || $c == 10} {
            set letter D
        } else {
            set letter [lindex $pattern [expr {$r - 1}] [expr {$c - 1}]]
        }
        if {$letter eq "D"} {
            place pd_${r}_$c $pfet $x $y $unit
            foreach xx [list $xs $xd] {
                rect m1 [expr {$xx - 0.115}] [expr {$y - 1.865}] [expr {$xx + 0.115}] [expr {$y - 1.18}]
            }
            rect m1 [expr {$x - 1.0}] [expr {$y + 1.2}] [expr {$x + 1.0}] [expr {$y + 1.8}]
            continue
        }
        place pu_${r}_$c $pfet $x $y $unit
        rect m1 [expr {$xs - 0.115}] [expr {$y - 1.865}] [expr {$xs + 0.115}] [expr {$y - 1.18}]
        if {$letter eq "R"} {
            rect m1 [expr {$x + $strip_in}] [expr {$y + 0.8}] [expr {$x + $strip_out}] [expr {$y + 1.255}]
            continue
        }
        if {$letter eq "F"} {set net n1} else {set net s$letter}
        set xline [expr {$x + [dict get $line_dx $net]}]
        set yj [expr {$y - 0.18}]
        via12 $xd $yj
        rect m2 [expr {$xline - 0.2}] [expr {$yj - 0.25}] [expr {$xd + 0.18}] [expr {$yj + 0.25}]
        via23 $xline $yj
        set key "$c $net"
        if {![dict exists $reach $key] || [dict get $reach $key] < $yj} {
            dict set reach $key $yj
        }
    }
    if {$r > 0 && $r < 12} {
        # on over column 9's drain strip, which the reference leg uses there
        rect m1 [expr {$px - $gate_x}] [expr {$y + [lindex $p_gate 0]}] \
            [expr {9 * $px + $strip_out}] [expr {$y + [lindex $p_gate 1]}]
    }
    if {$r > 0} {
        tap_line n $xl [expr {$y - 1.75}] $xr
    }
}
tap_ring n $xl $ring_bottom $xr $ring_top

# drain lines down to their buses
dict for {key yj} $reach {
    lassign $key c net
    set xline [expr {$c * $px + [dict get $line_dx $net]}]
    set yb [expr {[dict get $bus_y $net] + 0.25}]
    vline3 $xline $yb $yj
    via23 $xline $yb
}
dict for {net yb} $bus_y {
    if {$net eq "OUT"} {set x0 [expr {$left + 0.7}]} else {set x0 0.0}
    rect m2 $x0 $yb [expr {10 * $px}] [expr {$yb + 0.5}]
}

# gate lines to IB, two metal2 risers in mirrored gaps
set ib_join 80.5
set risers [list [expr {2 * $px + 11.25}] [expr {7 * $px + 11.25}]]
foreach xg $risers {
    rect m2 [expr {$xg - 0.2}] [expr {$ya + $py + 1.14 - 0.2}] [expr {$xg + 0.2}] [expr {$ib_join + 0.2}]
    for {set r 1} {$r <= 11} {incr r} {
        via12 $xg [expr {$ya + $r * $py + 1.14}]
    }
}

# NMOS sink
# D S S S S N S S S S D: the diode (N) in the middle, the eight sink units
# four on each side, dummies at the ends.
set nring_bottom 18.0
set yn [expr {$nring_bottom + 1.75}]
set nring_top [expr {$yn + 1.85}]
for {set c 0} {$c <= 10} {incr c} {
    set x [expr {$c * $px}]
    set xs [expr {$x - $strip_c}]
    set xd [expr {$x + $strip_c}]
    if {$c == 0 || $c == 10} {
        place nd_$c $nfet $x $yn $unit
        foreach xx [list $xs $xd] {
            rect m1 [expr {$xx - 0.115}] [expr {$yn - 1.865}] [expr {$xx + 0.115}] [expr {$yn - 1.155}]
        }
        rect m1 [expr {$x - 1.0}] [expr {$yn + 1.2}] [expr {$x + 1.0}] [expr {$yn + 1.8}]
        continue
    }
    place nu_$c $nfet $x $yn $unit
    rect m1 [expr {$xs - 0.115}] [expr {$yn - 1.865}] [expr {$xs + 0.115}] [expr {$yn - 1.155}]
    if {$c == 5} {
        rect m1 [expr {$x + $strip_in}] [expr {$yn + 0.8}] [expr {$x + $strip_out}] [expr {$yn + 1.235}]
        continue
    }
    set xline [expr {$x + 8.5}]
    set yj [expr {$yn - 0.155}]
    via12 $xd $yj
    rect m2 [expr {$xline - 0.2}] [expr {$yj - 0.25}] [expr {$xd + 0.18}] [expr {$yj + 0.25}]
    via23 $xline $yj
    set yb [expr {[dict get $bus_y OUT] + 0.25}]
    vline3 $xline $yj $yb
    via23 $xline $yb
}
rect m1 [expr {$px - $gate_x}] [expr {$yn + [lindex $n_gate 0]}] \
    [expr {9 * $px + $gate_x}] [expr {$yn + [lindex $n_gate 1]}]
set xn1 [expr {5 * $px}]
via13 $xn1 [expr {$yn + 1.12}]
vline3 $xn1 [expr {$yn + 1.12}] [expr {[dict get $bus_y n1] + 0.25}]
via23 $xn1 [expr {[dict get $bus_y n1] + 0.25}]
tap_ring p $xl $nring_bottom $xr $nring_top

# steering and code inverters
# One slice per bit, PMOS over NMOS between a VDD tap line on top and a VSS
# tap line below: the off switch (gate TRIM), the inverter (TRIM in, tb out)
# and the on switch (gate tb). TRIM and ENB come in on metal2 lines under
# the slices.
set y_vss 9.5
set y_n 11.0
set y_mid 12.5
set y_p 14.0
set y_vdd 15.8
set in_y {TRIM5 3.0 TRIM4 3.8 TRIM3 4.6 TRIM2 5.4 TRIM1 6.2 TRIM0 7.0 ENB 7.8}
set sw_p {w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1}
set inv_p {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1}
set inv_n {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}

proc input_drop {name x y_to} {
    global in_y right
    set y [expr {[dict get $in_y $name] + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$right - 0.7}] [expr {$y + 0.2}]
    via23 $x $y
    vline3 $x $y $y_to
}

foreach bit {5 4 3 2 1 0} c {1 2 3 4 5 6} {
    set xk [expr {$c * $px - 5.0}]
    set xw [expr {$xk + 2.0}]
    set xf [expr {$xk - 2.0}]
    place swoff$bit $pfet $xf $y_p $sw_p
    place inp$bit $pfet $xk $y_p $inv_p
    place inn$bit $nfet $xk $y_n $inv_n
    place swon$bit $pfet $xw $y_p $sw_p
    # sources to the tap lines, the off switch's down on metal2
    rect m1 [expr {$xk - 0.335}] [expr {$y_p + 0.3}] [expr {$xk - 0.105}] [expr {$y_vdd}]
    rect m1 [expr {$xk - 0.335}] [expr {$y_vss}] [expr {$xk - 0.105}] [expr {$y_n - 0.3}]
    via12 [expr {$xf - 0.395}] [expr {$y_p + 0.18}]
    via12 [expr {$xf - 0.395}] $y_vss
    rect m2 [expr {$xf - 0.575}] $y_vss [expr {$xf - 0.215}] [expr {$y_p + 0.18}]
    # TRIM: the inverter gates and the off switch, from its metal2 line
    rect m1 [expr {$xk - 0.145}] [expr {$y_n + 0.215}] [expr {$xk + 0.145}] [expr {$y_p - 0.235}]
    rect m1 $xf [expr {$y_p - 0.465}] $xk [expr {$y_p - 0.235}]
    via13 $xk $y_mid
    input_drop TRIM$bit $xk $y_mid
    # tb: inverter drains to both steering gates
    via12 [expr {$xk + 0.22}] [expr {$y_p + 0.18}]
    via12 [expr {$xk + 0.22}] [expr {$y_n - 0.155}]
    rect m2 [expr {$xk + 0.04}] [expr {$y_p - 0.02}] [expr {$xk + 1.15}] [expr {$y_p + 0.38}]
    rect m2 [expr {$xk + 0.04}] [expr {$y_n - 0.355}] [expr {$xk + 1.15}] [expr {$y_n + 0.045}]
    rect m2 [expr {$xk + 0.85}] [expr {$y_n - 0.355}] [expr {$xk + 1.15}] [expr {$y_p + 0.38}]
    rect m2 [expr {$xk + 0.85}] [expr {$y_mid - 0.2}] [expr {$xw + 0.18}] [expr {$y_mid + 0.2}]
    rect m1 [expr {$xw - 0.145}] [expr {$y_mid - 0.18}] [expr {$xw + 0.145}] [expr {$y_p - 0.235}]
    via12 $xw $y_mid
    # s to both switch drains on metal3, OUT from the on switch's source
    set xsd [expr {$xw - 0.395}]
    set xso [expr {$xw + 0.395}]
    via13 $xsd [expr {$y_p + 0.18}]
    via13 [expr {$xf + 0.395}] [expr {$y_p + 0.18}]
    rect m3 [expr {$xf + 0.195}] [expr {$y_p - 0.02}] [expr {$xsd + 0.2}] [expr {$y_p + 0.38}]
    set yb [expr {[dict get $bus_y s$bit] + 0.25}]
    vline3 $xsd [expr {$y_p + 0.18}] $yb
    via23 $xsd $yb
    via13 $xso [expr {$y_p + 0.18}]
    set yb [expr {[dict get $bus_y OUT] + 0.25}]
    vline3 $xso [expr {$y_p + 0.18}] $yb
    via23 $xso $yb
}

# n1 power-down, gate on ENB
set xpd [expr {7 * $px - 5.0}]
place pdn1 $nfet $xpd $y_n $inv_n
rect m1 [expr {$xpd - 0.335}] [expr {$y_vss}] [expr {$xpd - 0.105}] [expr {$y_n - 0.3}]
rect m1 [expr {$xpd - 0.145}] [expr {$y_n + 0.215}] [expr {$xpd + 0.145}] [expr {$y_mid + 0.18}]
rect m1 [expr {$xpd - 1.68}] [expr {$y_mid - 0.18}] [expr {$xpd + 0.145}] [expr {$y_mid + 0.18}]
via13 [expr {$xpd - 1.5}] $y_mid
input_drop ENB [expr {$xpd - 1.5}] $y_mid
via13 [expr {$xpd + 0.22}] [expr {$y_n - 0.155}]
set yb [expr {[dict get $bus_y n1] + 0.25}]
vline3 [expr {$xpd + 0.22}] [expr {$y_n - 0.155}] $yb
via23 [expr {$xpd + 0.22}] $yb

tap_line p $xl $y_vss $xr
tap_line n $xl $y_vdd $xr
rect nwell [expr {$xl - 0.4}] 12.6 [expr {$xr + 0.4}] [expr {$y_vdd + 0.5}]

# pedestal cancel and IB power-down
# Their own n-well and ring above the array. The pedestal's drain runs down
# the left side to the OUT bus.
set tring {0.0 82.0 80.0 91.0}
set xped 20.0
set yped 86.5
place ped $pfet $xped $yped {w 6.4 l 16 nf 1 guard 0 topc 1 botc 0}
rect m1 [expr {$xped - 8.26}] 82.0 [expr {$xped - 8.03}] [expr {$yped - 3.38}]
set x_out -13.25
set yd [expr {$yped - 0.18}]
rect m1 [expr {$xped + 7.965}] [expr {$yd - 0.6}] [expr {$xped + 8.325}] [expr {$yd + 0.6}]
rect via1 [expr {$xped + 8.015}] [expr {$yd - 0.5}] [expr {$xped + 8.275}] [expr {$yd + 0.5}]
rect m2 $x_out [expr {$yd - 0.6}] [expr {$xped + 8.325}] [expr {$yd + 0.6}]
via23 $x_out $yd
vline3 $x_out $yd [expr {[dict get $bus_y OUT] + 0.25}]
via23 $x_out [expr {[dict get $bus_y OUT] + 0.25}]
# PBIAS up to the top edge
set ypb [expr {$yped + 3.34}]
via13 $xped $ypb
vline3 $xped $ypb [expr {$top - 0.2}]

set xpu 50.0
place pdib $pfet $xpu $yped {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
rect m1 [expr {$xpu - 0.335}] 82.0 [expr {$xpu - 0.105}] [expr {$yped - 0.3}]
via12 [expr {$xpu + 0.22}] [expr {$yped - 0.18}]
rect m2 [expr {$xpu + 0.02}] [expr {$ib_join - 0.2}] [expr {$xpu + 0.42}] [expr {$yped}]
rect m2 [expr {$xpu + 0.02}] [expr {$ib_join - 0.2}] [expr {[lindex $risers 1] + 0.2}] [expr {$ib_join + 0.2}]
# IB to the top edge
set x_ib 100.0
via23 $x_ib $ib_join
vline3 $x_ib $ib_join [expr {$top - 0.2}]
# EN from the right edge
set y_en 88.0
rect m1 [expr {$xpu - 0.145}] [expr {$yped + 0.235}] [expr {$xpu + 0.145}] [expr {$y_en}]
via12 $xpu $y_en
rect m2 $xpu [expr {$y_en - 0.2}] [expr {$right - 0.7}] [expr {$y_en + 0.2}]
via23 [expr {$right - 0.5}] $y_en
tap_ring n {*}$tring

# supplies
# Metal3 straps at both sides take VDD down from the top bar and VSS up from
# the bottom bar; metal2 stubs tie them to the rings and tap lines.
set vdd_l -16.0; set vss_l -18.5
set vdd_r 239.0; set vss_r 242.0
foreach xs [list $vdd_l $vdd_r] {
    rect m3 $xs [expr {$y_vdd - 0.4}] [expr {$xs + 1.5}] $top
    via34 $xs [expr {$top - 2.0}] $top [expr {$xs + 1.5}]
}
foreach xs [list $vss_l $vss_r] {
    rect m3 $xs 0.0 [expr {$xs + 1.5}] [expr {$nring_top + 0.4}]
    via34 $xs 0.0 2.0 [expr {$xs + 1.5}]
}
proc stub {y xring xstrap} {
    via12 $xring $y
    set x0 [expr {min($xring, $xstrap)}]
    set x1 [expr {max($xring, $xstrap + 1.5)}]
    rect m2 $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    rect via2 [expr {$xstrap + 0.3}] [expr {$y - 0.2}] [expr {$xstrap + 1.2}] [expr {$y + 0.2}]
}
foreach y [list $y_vdd $ring_bottom [expr {$ya + 6 * $py - 1.75}] $ring_top] {
    stub $y $xl $vdd_l
    stub $y $xr $vdd_r
}
stub 84.0 [lindex $tring 0] $vdd_l
foreach y [list $y_vss [expr {($nring_bottom + $nring_top) / 2.0}]] {
    stub $y $xl $vss_l
    stub $y $xr $vss_r
}
rect m4 $left [expr {$top - 2.0}] $right $top
rect m4 $left 0.0 $right 2.0

# ports
# in the order of the .subckt line:
# VDD VSS EN ENB IB PBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT
pin VDD m4 100.0 [expr {$top - 2.0}] 110.0 $top 1
pin VSS m4 100.0 0.0 110.0 2.0 2
rect m3 [expr {$right - 0.7}] [expr {$y_en - 0.2}] $right [expr {$y_en + 0.2}]
pin EN m3 [expr {$right - 0.7}] [expr {$y_en - 0.2}] $right [expr {$y_en + 0.2}] 3
set index 7
foreach name {TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ENB} {
    set y [expr {[dict get $in_y $name] + 0.2}]
    via23 [expr {$right - 0.5}] $y
    rect m3 [expr {$right - 0.7}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    if {$name eq "ENB"} {set i 4} else {set i $index; incr index}
    pin $name m3 [expr {$right - 0.7}] [expr {$y - 0.2}] $right [expr {$y + 0.2}] $i
}
pin IB m3 [expr {$x_ib - 0.2}] [expr {$top - 1.0}] [expr {$x_ib + 0.2}] $top 5
pin PBIAS m3 [expr {$xped - 0.2}] [expr {$top - 1.0}] [expr {$xped + 0.2}] $top 6
set yo [expr {[dict get $bus_y OUT] + 0.25}]
via23 [expr {$left + 0.5}] $yo
rect m3 $left [expr {$yo - 0.2}] [expr {$left + 0.7}] [expr {$yo + 0.2}]
pin OUT m3 $left [expr {$yo - 0.2}] [expr {$left + 0.7}] [expr {$yo + 0.2}] 13

select top cell
file mkdir build/layout
gds write build/layout/tousca_trim_dac.gds
quit -noprompt
