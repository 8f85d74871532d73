# TOUSCA mirror core, placed from the kit's generated devices (make build/layout/tousca_mirror_core.gds)

# Every device is drawn one finger per generated cell, so that fingers of two
# devices can alternate. Metal1 is used inside the devices, for the gate bars
# and the rings, metal2 along each row, metal3 for the straps that join the
# rows, and metal4 feeds VDD and VSS at the middle of their straps. Units are um.

drc off
units microns
snap internal
load tousca_mirror_core

# helpers

proc q {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [q $x0] [q $y0] [q $x1] [q $y1]
    paint $layer
}

# Metal2 bus over metal1 strip: the via spans y0..y1 on the strip at x.
proc via1_strip {x y0 y1} {
    rect m1 [expr {$x - 0.18}] $y0 [expr {$x + 0.18}] $y1
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# A via filling the overlap of a bus and a strap, 0.1 inside both.
proc via_fill {layer x0 y0 x1 y1} {
    rect $layer [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# The generator centres each cell on its origin; with gate contacts at both
# ends, the channel is centred too. The first cell of a kind is probed once
# for its bounding box, so that each finger can be placed by its centre.
set park 400.0
proc place {name gen cx cy params} {
    global park bbox
    box values [q $park] [q $park] [q $park] [q $park]
    magic::gencell sky130::$gen $name {*}$params
    set cell [instance list celldef $name]
    if {![info exists bbox($cell)]} {
        box values [q $park] [q [expr {$park + 100}]] [q $park] [q [expr {$park + 100}]]
        set probe [getcell $cell child 0 0 parent [q $park] [q [expr {$park + 100}]]]
        select cell $probe
        set b [box values]
        set bbox($cell) [list [expr {[lindex $b 0] - $park}] \
                             [expr {[lindex $b 1] - $park - 100}]]
        delete
    }
    select cell $name
    move to [q [expr {$cx + [lindex $bbox($cell) 0]}]] \
            [q [expr {$cy + [lindex $bbox($cell) 1]}]]
    select clear
}

# Distances from a finger's centre, as the kit's generator draws them.
#   strip: centre of the source/drain metal1 strip, l/2 + 0.145 out
#   gate:  metal1 over the poly contact, w/2 + (0.205..0.435) for PMOS,
#          w/2 + (0.16..0.39) for NMOS
proc gate_rows {pol w} {
    if {$pol eq "p"} {
        return [list [expr {$w / 2.0 + 0.205}] [expr {$w / 2.0 + 0.435}]]
    }
    return [list [expr {$w / 2.0 + 0.16}] [expr {$w / 2.0 + 0.39}]]
}

# One row of a common-centroid group.
#   pattern: letters per column, D for a dummy
#   nets:    letter -> {source drain}
#   buses:   net -> {y0 y1} about the row centre
#   ring:    {xleft xright} of the ring's centre line, for the dummy ties
#   gstrap:  x where the gate stub ends (left edge of the gate strap)
# Columns in the left half have their source on the left strip, the right
# half on the right strip, so that every row is symmetric about its middle.
proc cc_row {tag gen pol w l pitch x0 y pattern nets buses ring gstrap} {
    set n [llength $pattern]
    set so [expr {$l / 2.0 + 0.145}]
    lassign [gate_rows $pol $w] gy0 gy1
    set gc [expr {($gy0 + $gy1) / 2.0}]
    set vh [expr {min(0.6, $l / 2.0 - 0.2)}]
    set firstg ""
    set lastg 0
    for {set c 0} {$c < $n} {incr c} {
        set x [expr {$x0 + $c * $pitch}]
        set letter [lindex $pattern $c]
        if {$letter eq "D"} {
            place ${tag}_c${c}_dummy $gen $x $y \
                [list w $w l $l nf 1 guard 0 topc 1 botc 1]
            # gate and both strips joined at the bottom, outer strip to the ring
            set ya [expr {$y - $gy1}]
            set yb [expr {$y - $w / 2.0 + 0.1}]
            rect m1 [expr {$x - $so - 0.115}] $ya [expr {$x - $l / 2.0 + 0.1}] $yb
            rect m1 [expr {$x + $l / 2.0 - 0.1}] $ya [expr {$x + $so + 0.115}] $yb
            if {$c == 0} {
                rect m1 [expr {[lindex $ring 0] - 0.115}] [expr {$y - 0.3}] \
                    [expr {$x - $so + 0.115}] [expr {$y + 0.3}]
            } else {
                rect m1 [expr {$x + $so - 0.115}] [expr {$y - 0.3}] \
                    [expr {[lindex $ring 1] + 0.115}] [expr {$y + 0.3}]
            }
            continue
        }
        place ${tag}_c${c}_$letter $gen $x $y \
            [list w $w l $l nf 1 guard 0 topc 1 botc 1]
        if {$firstg eq ""} {set firstg $x}
        set lastg $x
        lassign [dict get $nets $letter] snet dnet
        if {$c < $n / 2} {
            set xs [expr {$x - $so}]; set xd [expr {$x + $so}]
        } else {
            set xs [expr {$x + $so}]; set xd [expr {$x - $so}]
        }
        lassign [dict get $buses $snet] b0 b1
        via1_strip $xs [expr {$y + $b0 + 0.1}] [expr {$y + $b1 - 0.1}]
        lassign [dict get $buses $dnet] b0 b1
        via1_strip $xd [expr {$y + $b0 + 0.1}] [expr {$y + $b1 - 0.1}]
    }
    # gate bar over the top poly contacts of the active fingers, taken up
    # at the first of them; the stub passes over the dummy
    rect m1 [expr {$firstg - $l / 2.0 + 0.02}] [expr {$y + $gy0}] \
        [expr {$lastg + $l / 2.0 - 0.02}] [expr {$y + $gy1}]
    rect m1 [expr {$firstg - $vh - 0.05}] [expr {$y + $gc - 0.13}] \
        [expr {$firstg + $vh + 0.05}] [expr {$y + $gc + 0.13}]
    rect m2 $gstrap [expr {$y + $gc - 0.28}] [expr {$firstg + $vh + 0.05}] [expr {$y + $gc + 0.28}]
    rect via1 [expr {$firstg - $vh}] [expr {$y + $gc - 0.13}] \
        [expr {$firstg + $vh}] [expr {$y + $gc + 0.13}]
    # the gate stub's via2 lands on the 2 um strap that starts at gstrap
    via_fill via2 $gstrap [expr {$y + $gc - 0.28}] [expr {$gstrap + 2.0}] [expr {$y + $gc + 0.28}]
}

# Tap ring on its centre line: li, tap and contacts from the kit's
# procedures, then mcon and a closed metal1 ring over it.
proc tap_ring {kind x0 y0 x1 y1} {
    box values [q $x0] [q $y0] [q $x1] [q $y1]
    # the kit's procedures read the box in internal units
    units internal
    if {$kind eq "n"} { sky130::nwell_draw } else { sky130::subconn_guard_draw }
    units microns
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect m1 [expr {$a0 - 0.115}] [expr {$b0 - 0.115}] [expr {$a1 + 0.115}] [expr {$b1 + 0.115}]
        rect mcon [expr {$a0 - 0.085}] [expr {$b0 + 0.3}] [expr {$a1 + 0.085}] [expr {$b1 - 0.3}]
    }
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        rect m1 [expr {$a0 - 0.115}] [expr {$b0 - 0.115}] [expr {$a1 + 0.115}] [expr {$b1 + 0.115}]
        rect mcon [expr {$a0 + 0.3}] [expr {$b0 - 0.085}] [expr {$a1 - 0.3}] [expr {$b1 + 0.085}]
    }
}

# Straight tap line on its centre line from x0 to x1 at y, joined at both
# ends to a ring of the same kind.
proc tap_line {kind x0 y x1} {
    if {$kind eq "n"} {set d nsd; set c nsc} else {set d psd; set c psc}
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect $d $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect $c [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    rect m1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
    rect mcon [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
}

proc pin {name layer x0 y0 x1 y1 index} {
    box values [q $x0] [q $y0] [q $x1] [q $y1]
    label $name c $layer
    port make $index
}

# MP_PASS and MP_COPY
# 4 rows of 4 fingers, w = 8, l = 16, A = MP_PASS, B = MP_COPY, with a dummy
# at each row end. Rows 0 and 2 read ABBA, rows 1 and 3 BAAB, so the two
# centroids coincide and a mirror about the middle line swaps A and B.
# An n+ tap line along the middle line keeps every p-diffusion within
# 15 um of a well tap (LU.3).

set pp 17.0                       ;# finger pitch
set prow {0.0 -10.0 -21.0 -31.0}  ;# row centres, row 0 on top
set ymid -15.5                    ;# middle line of the array
set pring {-9.29 -36.5 94.29 5.5}
set top 6.5                       ;# upper edge of the block
set pbus {VDD {-1.1 1.1} WE {1.7 3.8} CD {-3.8 -1.7}}
set pnet {A {VDD WE} B {VDD CD}}
# straps (metal3, 2 um wide): x of the left edge
set s_gate -17.2; set s_we -14.6; set s_vddl -12.0; set s_vddr 95.0; set s_cd 97.6

foreach y $prow pat {{D A B B A D} {D B A A B D} {D A B B A D} {D B A A B D}} r {0 1 2 3} {
    cc_row p$r sky130_fd_pr__pfet_01v8 p 8 16 $pp 0.0 $y $pat $pnet $pbus \
        [list [lindex $pring 0] [lindex $pring 2]] $s_gate
}
tap_ring n {*}$pring
tap_line n [lindex $pring 0] $ymid [lindex $pring 2]

foreach y $prow {
    # VDD along the row, fed from both straps and tied to the ring walls
    rect m2 $s_vddl [expr {$y - 1.1}] [expr {$s_vddr + 2.0}] [expr {$y + 1.1}]
    foreach xr [list [lindex $pring 0] [lindex $pring 2]] {
        via1_strip $xr [expr {$y - 1.0}] [expr {$y + 1.0}]
    }
    via_fill via2 $s_vddl [expr {$y - 1.1}] [expr {$s_vddl + 2.0}] [expr {$y + 1.1}]
    via_fill via2 $s_vddr [expr {$y - 1.1}] [expr {$s_vddr + 2.0}] [expr {$y + 1.1}]
    # drains: WE to the left strap, CD to the right one
    rect m2 $s_we [expr {$y + 1.7}] 85.0 [expr {$y + 3.8}]
    via_fill via2 $s_we [expr {$y + 1.7}] [expr {$s_we + 2.0}] [expr {$y + 3.8}]
    rect m2 0.0 [expr {$y - 3.8}] [expr {$s_cd + 2.0}] [expr {$y - 1.7}]
    via_fill via2 $s_cd [expr {$y - 3.8}] [expr {$s_cd + 2.0}] [expr {$y - 1.7}]
}
set y0 [lindex $prow 0]; set y3 [lindex $prow 3]
rect m3 $s_gate [expr {$y3 + 3.9}] [expr {$s_gate + 2.0}] $top
rect m3 $s_we [expr {$y3 + 1.6}] [expr {$s_we + 2.0}] $top
rect m3 $s_vddl [expr {$y3 - 1.2}] [expr {$s_vddl + 2.0}] [expr {$y0 + 1.2}]
rect m3 $s_vddr [expr {$y3 - 1.2}] [expr {$s_vddr + 2.0}] [expr {$y0 + 1.2}]

# VDD enters on metal4 at the middle line, so that the feed is the same
# seen from A and from B. The hand estimate of the strap resistance is in the
# core's floor-plan document.
rect m4 $s_vddl [expr {$ymid - 1.0}] [expr {$s_vddr + 2.0}] [expr {$ymid + 1.0}]
via_fill via3 $s_vddl [expr {$ymid - 1.0}] [expr {$s_vddl + 2.0}] [expr {$ymid + 1.0}]
via_fill via3 $s_vddr [expr {$ymid - 1.0}] [expr {$s_vddr + 2.0}] [expr {$ymid + 1.0}]

# NMOS mirror
# Two groups of 2 rows of 8 fingers, each with a dummy at each row end:
#   C (left):  xmn_inc = A, xmn_outc = B, w = 10, l = 1
#   M (right): xmn_in = A,  xmn_out = B,  w = 10, l = 4
# Rows read ABBAABBA over BAABBAAB. The a1 and a2 buses run straight from
# C to M through the channel between the rings, where the a1, a2, min and
# VSS straps stand. The gate line of each M row runs on to a second min
# strap on the right, which takes MP_CAS's drain.

set ntop [expr {[lindex $pring 1] - 3.0}]   ;# ring top, 3 um below the array's ring
set n0 [expr {$ntop - 6.5}]
set n1 [expr {$n0 - 12.0}]
set nrow [list $n0 $n1]
set nmid [expr {($n0 + $n1) / 2.0}]
set nbot [expr {$n1 - 6.5}]
set bottom [expr {$nbot - 1.0}]     ;# lower edge of the block
set s_out -17.2; set s_vbc -14.6
set s_a1 11.0; set s_a2 13.6; set s_min 16.2; set s_vssl 18.8
set s_vssr 74.2; set s_minr 76.8
set cring [list -11.5 $nbot 10.08 $ntop]
set mring [list 21.71 $nbot 73.29 $ntop]
set cbus {a1 {1.8 4.4} min {0.15 1.2} OUT {-1.2 -0.15} a2 {-4.4 -1.8}}
set mbus {a1 {1.8 4.4} VSS {-1.2 1.2} a2 {-4.4 -1.8}}
set cx0 -9.71; set mx0 25.0
lassign [gate_rows n 10] gy0 gy1
set ngc [expr {($gy0 + $gy1) / 2.0}]

foreach y $nrow pat {{D A B B A A B B A D} {D B A A B B A A B D}} r {0 1} {
    cc_row c$r sky130_fd_pr__nfet_01v8 n 10 1 2.0 $cx0 $y $pat \
        {A {a1 min} B {a2 OUT}} $cbus [list [lindex $cring 0] [lindex $cring 2]] $s_vbc
    cc_row m$r sky130_fd_pr__nfet_01v8 n 10 4 5.0 $mx0 $y $pat \
        {A {VSS a1} B {VSS a2}} $mbus [list [lindex $mring 0] [lindex $mring 2]] $s_min
    rect m2 $mx0 [expr {$y + $ngc - 0.28}] [expr {$s_minr + 2.0}] [expr {$y + $ngc + 0.28}]
    via_fill via2 $s_minr [expr {$y + $ngc - 0.28}] [expr {$s_minr + 2.0}] [expr {$y + $ngc + 0.28}]
}
tap_ring p {*}$cring
tap_ring p {*}$mring
# the C ring reaches VSS through the M ring
foreach yr [list $nbot $ntop] {
    rect m1 [lindex $cring 2] [expr {$yr - 0.115}] [lindex $mring 0] [expr {$yr + 0.115}]
}

set xm9 [expr {$mx0 + 9 * 5.0}]
set xc9 [expr {$cx0 + 9 * 2.0}]
foreach y $nrow {
    rect m2 $cx0 [expr {$y + 1.8}] $xm9 [expr {$y + 4.4}]
    via_fill via2 $s_a1 [expr {$y + 1.8}] [expr {$s_a1 + 2.0}] [expr {$y + 4.4}]
    rect m2 $cx0 [expr {$y - 4.4}] $xm9 [expr {$y - 1.8}]
    via_fill via2 $s_a2 [expr {$y - 4.4}] [expr {$s_a2 + 2.0}] [expr {$y - 1.8}]
    rect m2 $cx0 [expr {$y + 0.15}] [expr {$s_min + 2.0}] [expr {$y + 1.2}]
    via_fill via2 $s_min [expr {$y + 0.15}] [expr {$s_min + 2.0}] [expr {$y + 1.2}]
    rect m2 $s_out [expr {$y - 1.2}] $xc9 [expr {$y - 0.15}]
    via_fill via2 $s_out [expr {$y - 1.2}] [expr {$s_out + 2.0}] [expr {$y - 0.15}]
    # VSS along the M row, from both straps, tied to the ring walls
    rect m2 $s_vssl [expr {$y - 1.2}] [expr {$s_vssr + 2.0}] [expr {$y + 1.2}]
    foreach xr [list [lindex $mring 0] [lindex $mring 2]] {
        via1_strip $xr [expr {$y - 1.1}] [expr {$y + 1.1}]
    }
    via_fill via2 $s_vssl [expr {$y - 1.2}] [expr {$s_vssl + 2.0}] [expr {$y + 1.2}]
    via_fill via2 $s_vssr [expr {$y - 1.2}] [expr {$s_vssr + 2.0}] [expr {$y + 1.2}]
}
rect m3 $s_out $bottom [expr {$s_out + 2.0}] [expr {$n0 + 0.1}]
rect m3 $s_vbc $bottom [expr {$s_vbc + 2.0}] [expr {$n0 + 5.7}]
rect m3 $s_a1 [expr {$n1 + 1.7}] [expr {$s_a1 + 2.0}] [expr {$n0 + 4.5}]
rect m3 $s_a2 [expr {$n1 - 4.5}] [expr {$s_a2 + 2.0}] [expr {$n0 - 1.7}]
rect m3 $s_min [expr {$n1 + 0.05}] [expr {$s_min + 2.0}] [expr {$n0 + $ngc + 0.38}]
rect m3 $s_vssl [expr {$n1 - 1.3}] [expr {$s_vssl + 2.0}] [expr {$n0 + 1.3}]
rect m3 $s_vssr [expr {$n1 - 1.3}] [expr {$s_vssr + 2.0}] [expr {$n0 + 1.3}]
# VSS enters on metal4 between the two rows of M
rect m4 $s_vssl [expr {$nmid - 1.0}] [expr {$s_vssr + 2.0}] [expr {$nmid + 1.0}]
via_fill via3 $s_vssl [expr {$nmid - 1.0}] [expr {$s_vssl + 2.0}] [expr {$nmid + 1.0}]
via_fill via3 $s_vssr [expr {$nmid - 1.0}] [expr {$s_vssr + 2.0}] [expr {$nmid + 1.0}]

# MP_CAS
# w = 20 as 2 fingers of 10, l = 1: outer strips CD, middle strip min.
# Right of M, in a tongue of the array's n-well, with its own n+ ring tied
# to the array's ring.

set xc 82.2
set yc [expr {$ntop - 6.5}]
place mp_cas sky130_fd_pr__pfet_01v8_lvt $xc $yc {w 10 l 1 nf 2 guard 0 topc 1 botc 1}
set cas_ring [list [expr {$xc - 2.5}] [expr {$yc - 6.0}] [expr {$xc + 2.5}] [expr {$yc + 6.5}]]
tap_ring n {*}$cas_ring
rect nwell [expr {$xc - 2.765}] [expr {$yc + 6.5}] [expr {$xc + 2.765}] [lindex $pring 1]
rect m1 [expr {$xc - 0.5}] [expr {$yc + 6.5}] [expr {$xc + 0.5}] [lindex $pring 1]

# source (CD) right to the CD strap, drain (min) left to the min strap
rect m2 [expr {$xc - 1.6}] [expr {$yc + 1.0}] [expr {$s_cd + 2.0}] [expr {$yc + 4.0}]
via1_strip [expr {$xc - 1.29}] [expr {$yc + 1.1}] [expr {$yc + 3.9}]
via1_strip [expr {$xc + 1.29}] [expr {$yc + 1.1}] [expr {$yc + 3.9}]
rect m3 $s_cd [expr {$yc + 0.9}] [expr {$s_cd + 2.0}] $top
via_fill via2 $s_cd [expr {$yc + 1.0}] [expr {$s_cd + 2.0}] [expr {$yc + 4.0}]
rect m2 $s_minr [expr {$yc - 4.0}] [expr {$xc + 0.3}] [expr {$yc - 1.0}]
via1_strip $xc [expr {$yc - 3.9}] [expr {$yc - 1.1}]
via_fill via2 $s_minr [expr {$yc - 4.0}] [expr {$s_minr + 2.0}] [expr {$yc - 1.0}]
rect m3 $s_minr [expr {min($n1 + $ngc - 0.38, $yc - 4.1)}] [expr {$s_minr + 2.0}] \
    [expr {max($n0 + $ngc + 0.38, $yc - 0.9)}]
# gate (CASG): bar over both top contacts, stub out to the right
lassign [gate_rows p 10] gy0 gy1
set gc [expr {$yc + ($gy0 + $gy1) / 2.0}]
rect m1 [expr {$xc - 1.125}] [expr {$yc + $gy0}] [expr {$xc + 1.125}] [expr {$yc + $gy1}]
rect m1 [expr {$xc - 0.45}] [expr {$gc - 0.13}] [expr {$xc + 0.45}] [expr {$gc + 0.13}]
rect via1 [expr {$xc - 0.4}] [expr {$gc - 0.13}] [expr {$xc + 0.4}] [expr {$gc + 0.13}]
set casg_end [expr {$s_cd - 0.6}]
rect m2 [expr {$xc - 0.45}] [expr {$gc - 0.28}] $casg_end [expr {$gc + 0.28}]

# ports
# in the order of the .subckt line: VDD VSS GATE WE CASG CD VBC OUT
pin VDD m4 40.0 [expr {$ymid - 1.0}] 45.0 [expr {$ymid + 1.0}] 1
pin VSS m4 45.0 [expr {$nmid - 1.0}] 50.0 [expr {$nmid + 1.0}] 2
pin GATE m3 $s_gate [expr {$top - 1.5}] [expr {$s_gate + 2.0}] $top 3
pin WE m3 $s_we [expr {$top - 1.5}] [expr {$s_we + 2.0}] $top 4
pin CASG m2 [expr {$casg_end - 1.0}] [expr {$gc - 0.28}] $casg_end [expr {$gc + 0.28}] 5
pin CD m3 $s_cd [expr {$top - 1.5}] [expr {$s_cd + 2.0}] $top 6
pin VBC m3 $s_vbc $bottom [expr {$s_vbc + 2.0}] [expr {$bottom + 1.5}] 7
pin OUT m3 $s_out $bottom [expr {$s_out + 2.0}] [expr {$bottom + 1.5}] 8

select top cell
file mkdir build/layout
gds write build/layout/tousca_mirror_core.gds
quit -noprompt
