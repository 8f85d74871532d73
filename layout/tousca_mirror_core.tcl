# TOUSCA mirror core, placed from the kit's generated devices (make build/layout/tousca_mirror_core.gds)

# Every device is drawn one finger per generated cell, so that fingers of two
# devices can alternate. Metal1 is used inside the devices, for the gate bars
# and the rings, metal2 along each row, metal3 for the straps that join the
# rows, and metal4 feeds VDD and VSS at the middle of their straps. Units are um.

drc off
units microns
snap internal
load tousca_mirror_core
source [file join [file dirname [info script]] paint.tcl]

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
