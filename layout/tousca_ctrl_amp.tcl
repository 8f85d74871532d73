# TOUSCA control amplifier, placed from the kit's generated devices

# Origin at the lower left corner. Metal1 inside the devices and rings,
# metal2 along the rows, metal3 for the vertical straps, metal4 for the
# supply bars and the MIM top plates. Units are um.

drc off
units microns
snap internal
load tousca_ctrl_amp
source [file join [file dirname [info script]] paint.tcl]

set width 196.0
set height 108.0

# helpers of this cell

proc strap {x y0 y1} {
    rect m3 $x $y0 [expr {$x + 2.0}] $y1
}

proc bus_via2 {x y0 y1} {
    via_fill via2 $x $y0 [expr {$x + 2.0}] $y1
}

# metal1 up to metal4 over one rectangle, for a supply drop
proc stack4 {x0 y0 x1 y1} {
    foreach layer {m1 m2 m3 m4} { rect $layer $x0 $y0 $x1 $y1 }
    foreach via {via1 via2 via3} { via_fill $via $x0 $y0 $x1 $y1 }
}

# Gate contact of a small finger taken to metal2 beyond the pad, above
# (side 1) or below (side -1), where the via clears both strips.
proc gate_via {pol x y w side} {
    lassign [gate_rows $pol $w] gy0 gy1
    if {$side > 0} {
        rect m1 [expr {$x - 0.2}] [expr {$y + $gy0}] [expr {$x + 0.2}] [expr {$y + $gy1 + 0.6}]
        set vy [expr {$y + $gy1 + 0.3}]
    } else {
        rect m1 [expr {$x - 0.2}] [expr {$y - $gy1 - 0.6}] [expr {$x + 0.2}] [expr {$y - $gy0}]
        set vy [expr {$y - $gy1 - 0.3}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$vy - 0.13}] [expr {$x + 0.13}] [expr {$vy + 0.13}]
    rect m2 [expr {$x - 0.2}] [expr {$vy - 0.2}] [expr {$x + 0.2}] [expr {$vy + 0.2}]
    return $vy
}

# One row of the input pair. Unlike cc_row, A and B fingers have their own
# gates: A is taken up through the top contacts, B through the bottom ones,
# each on a metal2 bar that ends on its strap at the left.
proc pair_row {tag w l pitch x0 y pattern nets buses ring strap_a strap_b} {
    set gen sky130_fd_pr__pfet_01v8_lvt
    set n [llength $pattern]
    set so [expr {$l / 2.0 + 0.145}]
    lassign [gate_rows p $w] gy0 gy1
    set gc [expr {($gy0 + $gy1) / 2.0}]
    set last(A) 0; set last(B) 0
    for {set c 0} {$c < $n} {incr c} {
        set x [expr {$x0 + $c * $pitch}]
        set letter [lindex $pattern $c]
        place ${tag}_c${c}_$letter $gen $x $y [list w $w l $l nf 1 guard 0 topc 1 botc 1]
        if {$letter eq "D"} {
            dummy_tie $x $y $w $l $gy1 $ring [expr {$c == 0}]
            continue
        }
        set last($letter) $x
        set yg [expr {$letter eq "A" ? $y + $gc : $y - $gc}]
        rect m1 [expr {$x - 0.65}] [expr {$yg - 0.13}] [expr {$x + 0.65}] [expr {$yg + 0.13}]
        rect via1 [expr {$x - 0.6}] [expr {$yg - 0.13}] [expr {$x + 0.6}] [expr {$yg + 0.13}]
        finger_strips $x $y $so [expr {$c < $n / 2}] [dict get $nets $letter] $buses
    }
    rect m2 $strap_a [expr {$y + $gc - 0.28}] [expr {$last(A) + 0.65}] [expr {$y + $gc + 0.28}]
    bus_via2 $strap_a [expr {$y + $gc - 0.28}] [expr {$y + $gc + 0.28}]
    rect m2 $strap_b [expr {$y - $gc - 0.28}] [expr {$last(B) + 0.65}] [expr {$y - $gc + 0.28}]
    bus_via2 $strap_b [expr {$y - $gc - 0.28}] [expr {$y - $gc + 0.28}]
}

# strap channel between the output column and the arrays (left edges)
set s_ce 40.4; set s_casc 43.0; set s_first 45.6; set s_mirror 48.2
set s_src3 50.8; set s_src4 53.4
set s_re 50.8; set s_vref 53.4; set s_d1 56.0; set s_ib 56.0

# stacked NMOS mirror
# Two rows of w = 8, l = 20 fingers, A = xmn1, S = xmn1s, B = xmn2,
# T = xmn2s, with a dummy at each row end. A T B S over B S A T puts xmn1
# and xmn2 on one centroid and their series devices on another. Every gate
# is the mirror node.

set ym {22.0 11.0}
set mx0 68.29; set mpitch 21.0
set mring {57.0 5.0 184.58 28.0}
set mbus {source3 {2.9 3.8} stack1 {1.5 2.5} VSS {-0.6 0.6} stack2 {-2.5 -1.5} source4 {-3.8 -2.9}}
set mnet {A {stack1 source3} S {VSS stack1} B {stack2 source4} T {VSS stack2}}
set s_stk1 186.2; set s_stk2 188.8; set s_vss 191.4
set xlast [expr {$mx0 + 5 * $mpitch}]
foreach y $ym pat {{D A T B S D} {D B S A T D}} r {0 1} {
    cc_row m$r sky130_fd_pr__nfet_01v8 n 8 20 $mpitch $mx0 $y $pat $mnet $mbus \
        [list [lindex $mring 0] [lindex $mring 2]] $s_mirror
    rect m2 $s_src3 [expr {$y + 2.9}] [expr {$xlast - 10.0}] [expr {$y + 3.8}]
    bus_via2 $s_src3 [expr {$y + 2.9}] [expr {$y + 3.8}]
    rect m2 $s_src4 [expr {$y - 3.8}] [expr {$xlast - 10.0}] [expr {$y - 2.9}]
    bus_via2 $s_src4 [expr {$y - 3.8}] [expr {$y - 2.9}]
    rect m2 [expr {$mx0 + 10.0}] [expr {$y + 1.5}] [expr {$s_stk1 + 2.0}] [expr {$y + 2.5}]
    bus_via2 $s_stk1 [expr {$y + 1.5}] [expr {$y + 2.5}]
    rect m2 [expr {$mx0 + 10.0}] [expr {$y - 2.5}] [expr {$s_stk2 + 2.0}] [expr {$y - 1.5}]
    bus_via2 $s_stk2 [expr {$y - 2.5}] [expr {$y - 1.5}]
    rect m2 [expr {[lindex $mring 0] - 0.3}] [expr {$y - 0.6}] [expr {$s_vss + 2.0}] [expr {$y + 0.6}]
    foreach xr [list [lindex $mring 0] [lindex $mring 2]] {
        via1_strip $xr [expr {$y - 0.5}] [expr {$y + 0.5}]
    }
    bus_via2 $s_vss [expr {$y - 0.6}] [expr {$y + 0.6}]
}
tap_ring p {*}$mring
strap $s_stk1 12.4 24.6
strap $s_stk2 8.4 20.6
strap $s_vss 0.0 22.7
via_fill via3 $s_vss 0.0 [expr {$s_vss + 2.0}] 2.5

# NMOS cascodes
# xmn3 = A, xmn4 = B, w = 4, l = 1, one row D A B D in its own ring, which
# reaches VSS through the mirror's ring.

set yk 36.0
set kring {58.0 32.0 67.58 40.0}
set kbus {mirror {1.0 1.6} source3 {0.1 0.7} source4 {-0.7 -0.1} first {-1.6 -1.0}}
cc_row k sky130_fd_pr__nfet_01v8 n 4 1 2.0 59.79 $yk {D A B D} \
    {A {source3 mirror} B {source4 first}} $kbus [list [lindex $kring 0] [lindex $kring 2]] $s_casc
tap_ring p {*}$kring
rect m1 [expr {58.0 - 0.115}] 28.0 [expr {58.0 + 0.115}] 32.0
foreach {net x} [list mirror $s_mirror source3 $s_src3 source4 $s_src4 first $s_first] {
    lassign [dict get $kbus $net] b0 b1
    rect m2 $x [expr {$yk + $b0}] 65.0 [expr {$yk + $b1}]
    bus_via2 $x [expr {$yk + $b0}] [expr {$yk + $b1}]
}
strap $s_src3 [expr {11.0 + 2.8}] [expr {$yk + 0.8}]
strap $s_src4 [expr {11.0 - 3.9}] [expr {$yk - 0.0}]

# PMOS cascodes
# xmp3 and xmp4, w = 10 as 2 fingers of 5, l = 1, each in its own well,
# whose ring is its source (drain1, drain2). Outer strips are the source,
# the middle strip the drain. Both gates go down to a VSS tap line.

set yc 47.0
tap_line p 58.0 41.0 126.0
rect m1 [expr {58.0 - 0.115}] 40.0 [expr {58.0 + 0.115}] 41.0
lassign [gate_rows p 5] gy0 gy1
set cgc [expr {$yc - ($gy0 + $gy1) / 2.0}]
foreach dev {xmp3 xmp4} xc {70.0 122.0} {
    place $dev sky130_fd_pr__pfet_01v8 $xc $yc {w 5 l 1 nf 2 guard 0 topc 1 botc 1}
    tap_ring n [expr {$xc - 3.0}] [expr {$yc - 4.5}] [expr {$xc + 3.0}] [expr {$yc + 4.5}]
    rect m1 [expr {$xc - 3.115}] [expr {$yc - 0.3}] [expr {$xc - 1.175}] [expr {$yc + 0.3}]
    rect m1 [expr {$xc + 1.175}] [expr {$yc - 0.3}] [expr {$xc + 3.115}] [expr {$yc + 0.3}]
    # gates: bar over the bottom contacts, down to the tap line
    rect m1 [expr {$xc - 1.125}] [expr {$yc - $gy1}] [expr {$xc + 1.125}] [expr {$yc - $gy0}]
    rect m1 [expr {$xc - 0.45}] [expr {$cgc - 0.13}] [expr {$xc + 0.45}] [expr {$cgc + 0.13}]
    rect via1 [expr {$xc - 0.4}] [expr {$cgc - 0.13}] [expr {$xc + 0.4}] [expr {$cgc + 0.13}]
    rect m2 [expr {$xc - 0.45}] 40.7 [expr {$xc + 0.45}] [expr {$cgc + 0.28}]
    rect m1 [expr {$xc - 0.4}] 40.75 [expr {$xc + 0.4}] 41.25
    rect via1 [expr {$xc - 0.3}] 40.87 [expr {$xc + 0.3}] 41.13
    # drain: middle strip up over the ring
    via1_strip $xc [expr {$yc + 0.6}] [expr {$yc + 2.3}]
}
# xmp3 drain is the mirror node, xmp4 drain the first node
rect m2 69.7 [expr {$yc + 0.5}] 70.3 52.3
rect m2 $s_mirror 51.7 70.3 52.3
bus_via2 $s_mirror 51.7 52.3
rect m2 121.7 [expr {$yc + 0.5}] 122.3 53.8
rect m2 $s_first 53.2 122.3 53.8
bus_via2 $s_first 53.2 53.8
# sources from the pair's drain straps to the outer ring walls
rect m2 $s_d1 49.5 67.3 50.5
via1_strip 67.0 49.6 50.4
bus_via2 $s_d1 49.5 50.5
set s_tail 131.2; set s_d2 133.8
rect m2 124.7 49.5 [expr {$s_d2 + 2.0}] 50.5
via1_strip 125.0 49.6 50.4
bus_via2 $s_d2 49.5 50.5

# input pair
# Two rows of w = 12, l = 6 lvt fingers, A = xmp1 (RE), B = xmp2 (VREF_RE),
# ABBAABBA over BAABBAAB with a dummy at each row end, in one VDD ring.

set yp {79.5 63.5}
set px0 62.29; set ppitch 7.0
set pring {58.0 56.0 129.58 87.0}
set pbus {drain1 {2.0 4.0} tail {-1.0 1.0} drain2 {-4.0 -2.0}}
foreach y $yp pat {{D A B B A A B B A D} {D B A A B B A A B D}} r {0 1} {
    pair_row p$r 12 6 $ppitch $px0 $y $pat {A {tail drain1} B {tail drain2}} $pbus \
        [list [lindex $pring 0] [lindex $pring 2]] $s_re $s_vref
    rect m2 $s_d1 [expr {$y + 2.0}] [expr {$px0 + 8 * $ppitch}] [expr {$y + 4.0}]
    bus_via2 $s_d1 [expr {$y + 2.0}] [expr {$y + 4.0}]
    rect m2 64.0 [expr {$y - 1.0}] [expr {$s_tail + 2.0}] [expr {$y + 1.0}]
    bus_via2 $s_tail [expr {$y - 1.0}] [expr {$y + 1.0}]
    rect m2 [expr {$px0 + $ppitch}] [expr {$y - 4.0}] [expr {$s_d2 + 2.0}] [expr {$y - 2.0}]
    bus_via2 $s_d2 [expr {$y - 4.0}] [expr {$y - 2.0}]
}
tap_ring n {*}$pring
lassign [gate_rows p 12] gy0 gy1
set pgc [expr {($gy0 + $gy1) / 2.0}]
strap $s_d1 49.4 [expr {79.5 + 4.1}]
strap $s_d2 49.4 [expr {79.5 - 1.9}]
strap $s_re [expr {63.5 + $pgc - 0.4}] 89.0
strap $s_vref [expr {63.5 - $pgc - 0.4}] 82.5
# RE and VREF_RE run out to the left edge on metal2
rect m2 0.5 88.2 [expr {$s_re + 2.0}] 88.8
bus_via2 $s_re 88.2 88.8
rect m2 0.5 81.7 [expr {$s_vref + 2.0}] 82.3
bus_via2 $s_vref 81.7 82.3
rect m3 0.0 87.9 2.0 89.1
via_fill via2 0.3 87.9 2.0 89.1
rect m3 0.0 81.4 2.0 82.6
via_fill via2 0.3 81.4 2.0 82.6

# bias mirror row
# w = 8, l = 2 fingers on one IB gate line: L = xmpl (CE), C = xmpc,
# T = xmpt (tail), B = xmpb (the IB diode), a dummy at each end.

set yb 96.5
set bring {60.0 90.5 118.58 102.5}
set bbus {CE {2.6 3.7} tail {1.1 2.2} VDD {-0.6 0.6} IB {-2.2 -1.1} cascode {-3.7 -2.6}}
set bx0 62.29
cc_row b sky130_fd_pr__pfet_01v8 p 8 2 3.0 $bx0 $yb {D L L L L L L C T T T T T T T T B B D} \
    {L {VDD CE} C {VDD cascode} T {VDD tail} B {VDD IB}} $bbus \
    [list [lindex $bring 0] [lindex $bring 2]] $s_ib
tap_ring n {*}$bring
foreach x {61.0 117.0} {
    rect m1 [expr {$x - 0.115}] 87.0 [expr {$x + 0.115}] 90.5
}
rect m2 $s_ce [expr {$yb + 2.6}] 82.0 [expr {$yb + 3.7}]
bus_via2 $s_ce [expr {$yb + 2.6}] [expr {$yb + 3.7}]
rect m2 $s_casc [expr {$yb - 3.7}] 85.0 [expr {$yb - 2.6}]
bus_via2 $s_casc [expr {$yb - 3.7}] [expr {$yb - 2.6}]
rect m2 84.0 [expr {$yb + 1.1}] [expr {$s_tail + 2.0}] [expr {$yb + 2.2}]
bus_via2 $s_tail [expr {$yb + 1.1}] [expr {$yb + 2.2}]
strap $s_tail [expr {63.5 - 1.1}] [expr {$yb + 2.3}]
rect m2 $s_ib [expr {$yb - 2.2}] $width [expr {$yb - 1.1}]
bus_via2 $s_ib [expr {$yb - 2.2}] [expr {$yb - 1.1}]
lassign [gate_rows p 8] gy0 gy1
strap $s_ib [expr {$yb - 2.3}] [expr {$yb + ($gy0 + $gy1) / 2.0 + 0.38}]
set s_vdd 119.6
rect m2 [expr {[lindex $bring 0] - 0.3}] [expr {$yb - 0.6}] 146.3 [expr {$yb + 0.6}]
foreach xr [list [lindex $bring 0] [lindex $bring 2]] {
    via1_strip $xr [expr {$yb - 0.5}] [expr {$yb + 0.5}]
}
bus_via2 $s_vdd [expr {$yb - 0.6}] [expr {$yb + 0.6}]
strap $s_vdd [expr {$yb - 0.7}] $height
via_fill via3 $s_vdd [expr {$height - 2.5}] [expr {$s_vdd + 2.0}] $height

# IB power-down switch, in its own VDD ring on the bias bus
set xd 150.0
place xmpd sky130_fd_pr__pfet_01v8 $xd $yb {w 1 l 0.5 nf 1 guard 0 topc 1 botc 1}
tap_ring n 146.0 93.0 154.0 100.0
via1_strip 146.0 [expr {$yb - 0.5}] [expr {$yb + 0.5}]
rect m1 145.885 [expr {$yb - 0.2}] [expr {$xd - 0.28}] [expr {$yb + 0.2}]
via1_strip [expr {$xd + 0.395}] [expr {$yb - 0.3}] [expr {$yb + 0.3}]
rect m2 [expr {$xd + 0.1}] [expr {$yb - 2.2}] [expr {$xd + 0.7}] [expr {$yb + 0.4}]
set vy [gate_via p $xd $yb 1 1]
rect m2 [expr {$xd - 0.2}] [expr {$vy - 0.3}] $width [expr {$vy + 0.3}]
via_fill via2 [expr {$width - 2.0}] [expr {$vy - 0.3}] $width [expr {$vy + 0.3}]
rect m3 [expr {$width - 2.0}] [expr {$vy - 0.3}] $width [expr {$vy + 0.3}]
set en_y $vy

# output stage, bias diode and power-down switches
# In one VSS ring at the lower left, fed straight from the VSS bar.

set oring {2.0 4.5 36.0 22.5}
tap_ring p {*}$oring
stack4 2.5 0.6 4.5 2.4
rect m1 2.5 2.4 3.0 4.5
rect m1 [lindex $oring 2] 4.385 [lindex $mring 0] 4.615
rect m1 [expr {[lindex $mring 0] - 0.115}] 4.385 [expr {[lindex $mring 0] + 0.115}] 5.0

# xmn6: source left to the ring, drain right to CE, gate up to the first node
set x6 7.0; set y6 13.5
place xmn6 sky130_fd_pr__nfet_01v8 $x6 $y6 {w 8 l 1 nf 1 guard 0 topc 1 botc 1}
rect m1 1.885 [expr {$y6 - 1.0}] [expr {$x6 - 0.53}] [expr {$y6 + 1.0}]
via1_strip [expr {$x6 + 0.645}] 12.4 13.4
rect m2 [expr {$x6 + 0.4}] 12.3 [expr {$s_ce + 2.0}] 13.5
bus_via2 $s_ce 12.3 13.5
lassign [gate_rows n 8] gy0 gy1
set g6 [expr {$y6 + ($gy0 + $gy1) / 2.0}]
rect m1 [expr {$x6 - 0.45}] [expr {$g6 - 0.13}] [expr {$x6 + 0.45}] [expr {$g6 + 0.13}]
rect via1 [expr {$x6 - 0.3}] [expr {$g6 - 0.13}] [expr {$x6 + 0.3}] [expr {$g6 + 0.13}]
rect m2 [expr {$x6 - 0.35}] [expr {$g6 - 0.28}] [expr {$x6 + 0.35}] 21.3
rect m2 [expr {$x6 - 0.35}] 20.7 [expr {$s_first + 2.0}] 21.3
bus_via2 $s_first 20.7 21.3

# xmnb: w = 0.42, l = 16 diode, source right to the ring, drain and gate
# up to the cascode line
set xb 22.0; set yb2 18.5
place xmnb sky130_fd_pr__nfet_01v8 $xb $yb2 {w 0.42 l 16 nf 1 guard 0 topc 1 botc 1}
set sob [expr {8.0 + 0.145}]
rect m1 [expr {$xb + $sob - 0.115}] [expr {$yb2 - 0.2}] 36.115 [expr {$yb2 + 0.2}]
rect m1 [expr {$xb - $sob - 0.4}] [expr {$yb2 - 0.1}] [expr {$xb - 7.0}] 19.9
rect via1 [expr {$xb - $sob - 0.3}] 19.57 [expr {$xb - $sob - 0.04}] 19.83
rect m2 [expr {$xb - $sob - 0.4}] 19.4 [expr {$s_casc + 2.0}] 20.0
bus_via2 $s_casc 19.4 20.0

# switches on first, mirror and cascode, gates on ENB at the bottom
foreach net {first mirror cascode} x {14.0 19.0 24.0} line {11.0 10.0 9.0} strapx [list $s_first $s_mirror $s_casc] {
    place sw_$net sky130_fd_pr__nfet_01v8 $x 8.0 {w 1 l 0.5 nf 1 guard 0 topc 1 botc 1}
    rect m1 [expr {$x - 1.2}] 7.7 [expr {$x - 0.28}] 8.3
    rect m1 [expr {$x - 1.2}] 4.5 [expr {$x - 0.9}] 8.3
    via1_strip [expr {$x + 0.395}] 7.7 8.3
    rect m2 [expr {$x + 0.1}] 7.6 [expr {$x + 0.7}] [expr {$line + 0.3}]
    rect m2 [expr {$x + 0.1}] [expr {$line - 0.3}] [expr {$strapx + 2.0}] [expr {$line + 0.3}]
    bus_via2 $strapx [expr {$line - 0.3}] [expr {$line + 0.3}]
    set vy [gate_via n $x 8.0 1 -1]
    rect m2 [expr {$x - 0.2}] 3.2 [expr {$x + 0.2}] $vy
}
rect m2 13.8 3.2 $width 3.8
via_fill via2 [expr {$width - 2.0}] 3.2 $width 3.8
rect m3 [expr {$width - 2.0}] 3.2 $width 3.8

# vertical straps of the channel
strap $s_ce 12.2 [expr {$yb + 3.8}]
strap $s_casc 8.7 [expr {$yb - 2.5}]
strap $s_first 10.7 53.9
strap $s_mirror 9.7 52.4

# compensation
# Two MIM units on CE (bottom plate, metal3) and the zero resistor's five
# segments beside them, in series from the first node to the top plates.

set mimx 14.6
foreach name {cc_1 cc_2} y {37.35 62.85} {
    place $name sky130_fd_pr__cap_mim_m3_1 $mimx $y {w 23.3 l 23.3}
}
rect m3 2.1 49.0 27.1 51.2
rect m4 4.0 47.0 22.0 53.0
rect m3 0.0 44.0 2.2 46.0
rect m3 27.0 44.0 [expr {$s_ce + 2.0}] 46.0
set yr 51.0
foreach k {0 1 2 3 4} {
    place rz$k sky130_fd_pr__res_high_po_0p69 [expr {28.5 + 2.5 * $k}] $yr {w 0.69 l 50 guard 0}
}
# chain: 0 top-1 top, 1 bottom-2 bottom, 2 top-3 top, 3 bottom-4 bottom
foreach {a end} {0 1 1 -1 2 1 3 -1} {
    set xa [expr {28.5 + 2.5 * $a}]
    set ye [expr {$yr + $end * 26.0}]
    rect m1 [expr {$xa - 0.295}] [expr {$ye - 0.5}] [expr {$xa + 2.5 + 0.295}] [expr {$ye + 0.5}]
}
# first node at the bottom of segment 0
via1_strip 28.5 [expr {$yr - 26.8}] [expr {$yr - 25.4}]
rect m2 28.1 20.7 28.9 [expr {$yr - 25.3}]
rect m2 [expr {$x6 + 0.35}] 20.7 28.9 21.3
# miller node from the top of segment 4 to the top plates
via1_strip 38.5 [expr {$yr + 25.4}] [expr {$yr + 26.8}]
rect m1 38.2 [expr {$yr + 25.4}] 38.8 79.6
rect via1 38.37 79.1 38.63 79.5
rect m2 5.0 79.0 38.8 79.6
stack4 5.0 78.6 7.0 80.4
rect m4 5.0 70.0 7.0 80.4

# supply bars
rect m4 0.0 [expr {$height - 2.5}] $width $height
rect m4 0.0 0.0 $width 2.5

# ports
# in the order of the .subckt line: VDD VSS EN ENB IB VREF_RE RE CE
pin VDD m4 0.0 [expr {$height - 2.5}] $width $height 1
pin VSS m4 0.0 0.0 $width 2.5 2
pin EN m3 [expr {$width - 2.0}] [expr {$en_y - 0.3}] $width [expr {$en_y + 0.3}] 3
pin ENB m3 [expr {$width - 2.0}] 3.2 $width 3.8 4
rect m3 [expr {$width - 2.0}] [expr {$yb - 2.2}] $width [expr {$yb - 1.1}]
via_fill via2 [expr {$width - 2.0}] [expr {$yb - 2.2}] $width [expr {$yb - 1.1}]
pin IB m3 [expr {$width - 2.0}] [expr {$yb - 2.2}] $width [expr {$yb - 1.1}] 5
pin VREF_RE m3 0.0 81.4 2.0 82.6 6
pin RE m3 0.0 87.9 2.0 89.1 7
pin CE m3 0.0 44.0 2.2 46.0 8

select top cell
file mkdir build/layout
gds write build/layout/tousca_ctrl_amp.gds
quit -noprompt
