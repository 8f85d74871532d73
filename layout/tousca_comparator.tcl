# TOUSCA comparator, placed from the kit's generated devices

# Devices are one finger per generated cell. Each row takes its S/D and gate
# connections on metal2 stubs to metal3 tracks in the channel above or below
# it, and metal2 straps join a net's tracks across rows. Metal4 carries the
# supply bars, the straps to them and the MIM top plates. Units are um.

drc off
units microns
snap internal
load tousca_comparator
source [file join [file dirname [info script]] paint.tcl]

# helpers

array set bus {}

# A track point: the net's metal3 track at y is drawn later through every x.
proc track {net y x} {
    global bus
    lappend bus($net,$y) $x
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Stub from a via1 at (x, y0) to the track of net at y1, on metal2.
proc stub {net x y0 y1} {
    if {$y1 < $y0} {
        rect m2 [expr {$x - 0.14}] [expr {$y1 - 0.19}] [expr {$x + 0.14}] [expr {$y0 + 0.16}]
    } else {
        rect m2 [expr {$x - 0.14}] [expr {$y0 - 0.16}] [expr {$x + 0.14}] [expr {$y1 + 0.19}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y0 - 0.13}] [expr {$x + 0.13}] [expr {$y0 + 0.13}]
    via2_at $x $y1
    track $net $y1 $x
}

# Strap on metal2 through the rows, with a via2 on each of the net's tracks.
proc strap {net x ys} {
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    rect m2 [expr {$x - 0.14}] [expr {$lo - 0.19}] [expr {$x + 0.14}] [expr {$hi + 0.19}]
    foreach y $ys {
        via2_at $x $y
        track $net $y $x
    }
}

# One finger with gate contacts at both ends, centred on (x, y).
#   sd:    nets of the left and right strips
#   gate:  {net y_track} with the via on the top contact (track above) or
#          the bottom one (track below)
#   tracks: y of the track of each strip net, or "" to leave it
proc fet {name pol w l x y sd gate tracks} {
    if {$pol eq "n"} {set gen sky130_fd_pr__nfet_01v8} else {set gen sky130_fd_pr__pfet_01v8}
    place $name $gen $x $y [list w $w l $l nf 1 guard 0 topc 1 botc 1]
    set so [expr {$l / 2.0 + 0.145}]
    foreach net $sd side {-1 1} ty $tracks {
        if {$ty eq ""} continue
        set xs [expr {$x + $side * $so}]
        rect m1 [expr {$xs - 0.13}] [expr {$y - 0.16}] [expr {$xs + 0.13}] [expr {$y + 0.16}]
        stub $net $xs $y $ty
    }
    # Both gate contacts get a metal1 pad: alone, a short gate's contact is
    # under the minimum metal1 area.
    lassign [gate_rows $pol $w] g0 g1
    set gc [expr {($g0 + $g1) / 2.0}]
    foreach side {-1 1} {
        set yc [expr {$y + $side * $gc}]
        rect m1 [expr {$x - 0.18}] [expr {$yc - 0.13}] [expr {$x + 0.18}] [expr {$yc + 0.13}]
    }
    lassign $gate gnet gy
    if {$gnet eq ""} return
    if {$gy < $y} {set gc [expr {-$gc}]}
    stub $gnet $x [expr {$y + $gc}] $gy
}

# Dummy: gate and both strips joined on metal1 at the bottom contact, the
# left strip taken down to its rail.
proc dummy {name w l x y ty} {
    place $name sky130_fd_pr__nfet_01v8 $x $y [list w $w l $l nf 1 guard 0 topc 1 botc 1]
    set so [expr {$l / 2.0 + 0.145}]
    lassign [gate_rows n $w] g0 g1
    set ya [expr {$y - $g1}]
    set yb [expr {$y - $w / 2.0 + 0.1}]
    rect m1 [expr {$x - $so - 0.115}] $ya [expr {$x - $l / 2.0 + 0.1}] $yb
    rect m1 [expr {$x + $l / 2.0 - 0.1}] $ya [expr {$x + $so + 0.115}] $yb
    set xs [expr {$x - $so}]
    rect m1 [expr {$xs - 0.13}] [expr {$y - 0.16}] [expr {$xs + 0.13}] [expr {$y + 0.16}]
    stub VSS $xs $y $ty
}

# Via stack from a tap line at (x, y0) to a track at y1.
proc tap_tie {net x y0 y1} {
    rect m1 [expr {$x - 0.16}] [expr {$y0 - 0.16}] [expr {$x + 0.16}] [expr {$y0 + 0.16}]
    if {$y0 == $y1} {
        rect m2 [expr {$x - 0.14}] [expr {$y0 - 0.2}] [expr {$x + 0.14}] [expr {$y0 + 0.2}]
        rect via1 [expr {$x - 0.13}] [expr {$y0 - 0.13}] [expr {$x + 0.13}] [expr {$y0 + 0.13}]
        via2_at $x $y0
        track $net $y0 $x
    } else {
        stub $net $x $y0 $y1
    }
}

# Draw every track, and refuse two nets whose tracks come within 0.35 um.
proc draw_tracks {} {
    global bus
    set spans {}
    foreach key [array names bus] {
        lassign [split $key ,] net y
        set xs [lsort -real $bus($key)]
        set x0 [expr {[lindex $xs 0] - 0.2}]
        set x1 [expr {[lindex $xs end] + 0.2}]
        rect m3 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
        lappend spans [list $y $x0 $x1 $net]
    }
    set spans [lsort -real -index 1 [lsort -real -index 0 $spans]]
    foreach a $spans {
        foreach b $spans {
            lassign $a ya a0 a1 na
            lassign $b yb b0 b1 nb
            if {$na ne $nb && abs($ya - $yb) < 0.01 && $b0 >= $a0 && $b0 < $a1 + 0.35} {
                error "tracks of $na and $nb overlap at y = $ya"
            }
        }
    }
}

# floor plan
# Left: the preamplifier row (pair ABBA with dummies, tail and bias NMOS) under
# the load resistors. Right: the StrongARM and the logic, NMOS under PMOS,
# mirrored about xa, under the MIM capacitors. Tracks, bottom to top:
#   C0 (y 3.2 to 4.8) under the NMOS rows, C1 (11.0 to 19.0) over them,
#   C2 (25.6 to 28.0) over the PMOS row.

set width 117.0
set height 69.0
set yn 8.0                ;# NMOS rows
set yp 22.4               ;# PMOS row
set xa 78.0               ;# StrongARM mirror line
set vss 1.0
set vdd_l 16.6
set vss_l 17.4
set vdd_r 28.0

# preamplifier row
# pair fingers A = xmn_inp, B = xmn_inn, sources on the outer strips of
# each half so that the row is symmetric about its middle
dummy xmn_pd1 8 4 4.0 $yn 1.0
fet xmn_inp1 n 8 4 9.2 $yn {tail pm} {INP 11.0} {3.2 12.6}
fet xmn_inn1 n 8 4 14.4 $yn {tail pp} {INN 11.8} {3.2 13.4}
fet xmn_inn2 n 8 4 19.6 $yn {pp tail} {INN 11.8} {13.4 3.2}
fet xmn_inp2 n 8 4 24.8 $yn {pm tail} {INP 11.0} {12.6 3.2}
dummy xmn_pd2 8 4 30.0 $yn 1.0
fet xmn_tail n 4 4 35.0 $yn {tail ts} {nb 3.2} {3.2 4.0}
fet xmn_ten n 1 0.15 39.0 $yn {ts VSS} {CMP_EN 15.0} {4.0 1.0}
fet xmn_nb n 2 4 43.0 $yn {nb VSS} {nb 3.2} {3.2 1.0}
fet xmn_nboff n 0.42 0.15 46.0 $yn {nb VSS} {clear 15.8} {3.2 1.0}
fet xpd_nb n 0.42 0.15 47.5 $yn {nb VSS} {ENB 16.6} {3.2 1.0}

# load resistors
# 32 pieces in one row, ABBA from the left (A = the pm side, B = the pp side),
# with a dummy at each end. Each side is one chain: adjacent pieces of a side
# are joined on metal1, the next pair over the other side's pair on metal2,
# A's jumps at the top and B's at the bottom. Both chains start at VDD and
# end at the bottom, next to the pair.

set rpitch 1.2
set rx0 4.0
set rcy 42.155            ;# piece centre, 18.0 up to 66.31
set rbot [expr {$rcy - 22.8725}]
set rtop [expr {$rcy + 22.8725}]
proc rx {c} {
    global rpitch rx0
    return [expr {$rx0 + $rpitch * ($c + 1)}]
}
proc rpad_join {c0 c1 y} {
    rect m1 [expr {[rx $c0] - 0.295}] [expr {$y - 1.05}] [expr {[rx $c1] + 0.295}] [expr {$y + 1.05}]
}
proc rpad_jump {c0 c1 y} {
    foreach c [list $c0 $c1] {
        rect via1 [expr {[rx $c] - 0.13}] [expr {$y - 0.13}] [expr {[rx $c] + 0.13}] [expr {$y + 0.13}]
    }
    rect m2 [expr {[rx $c0] - 0.16}] [expr {$y - 0.16}] [expr {[rx $c1] + 0.16}] [expr {$y + 0.16}]
}

for {set c 0} {$c < 32} {incr c} {
    place xr_c$c sky130_fd_pr__res_high_po_0p69 [rx $c] $rcy {w 0.69 l 43.75 nx 1 guard 0}
}
place xrd1 sky130_fd_pr__res_high_po_0p69 [rx -1] $rcy {w 0.69 l 43.75 nx 1 guard 0}
place xrd2 sky130_fd_pr__res_high_po_0p69 [rx 32] $rcy {w 0.69 l 43.75 nx 1 guard 0}

# A: 0, 3 4, 7 8, ... 27 28, 31
for {set c 0} {$c < 31} {incr c 4} {
    rpad_jump $c [expr {$c + 3}] $rtop
    if {$c + 4 < 32} { rpad_join [expr {$c + 3}] [expr {$c + 4}] $rbot }
}
# B: 1 2, 5 6, ... 29 30
for {set c 1} {$c < 31} {incr c 4} {
    rpad_join $c [expr {$c + 1}] $rtop
    if {$c + 4 < 31} { rpad_jump [expr {$c + 1}] [expr {$c + 4}] $rbot }
}
rpad_join 0 1 $rbot
stub VDD [rx 0] $rbot 16.6
stub pp [rx 30] $rbot 13.4
stub pm [rx 31] $rbot 12.6

# dummies: both ends on one metal2 line down to VSS
foreach c {-1 32} {
    set x [rx $c]
    rect via1 [expr {$x - 0.13}] [expr {$rtop - 0.13}] [expr {$x + 0.13}] [expr {$rtop + 0.13}]
    rect m2 [expr {$x - 0.14}] $rbot [expr {$x + 0.14}] [expr {$rtop + 0.16}]
    stub VSS $x $rbot 17.4
}

# substrate taps under the resistors and along the bottom
tap_line p 3.0 17.4 44.8
foreach x {10.0 30.0} { tap_tie VSS $x 17.4 17.4 }
tap_line p 0.5 2.4 116.5
foreach x {0.8 52.0 60.0 116.3} { tap_tie VSS $x 2.4 1.0 }

# StrongARM, output inverters and logic, NMOS
fet xmn_i1 n 2 0.15 67.5 $yn {o1b VSS} {o1 11.8} {4.0 1.0}
fet xmn_sx1 n 0.42 1 70.5 $yn {x1 o1} {o2 14.2} {4.0 4.8}
fet xmn_sa1 n 4 0.5 74.0 $yn {x1 sat} {pm 12.6} {4.0 3.2}
fet xmn_sat n 0.42 4 78.0 $yn {sat VSS} {strobe 18.2} {3.2 1.0}
fet xmn_sa2 n 4 0.5 82.0 $yn {sat x2} {pp 13.4} {3.2 4.0}
fet xmn_sx2 n 0.42 1 85.5 $yn {o2 x2} {o1 11.8} {4.8 4.0}
fet xmn_i2 n 2 0.15 88.5 $yn {VSS o2b} {o2 14.2} {1.0 4.8}
fet xmn_g1 n 0.42 0.15 92.0 $yn {g1 clkn} {CLK 11.8} {3.2 4.0}
fet xmn_g2 n 0.42 0.15 94.0 $yn {g1 VSS} {CMP_EN 15.0} {3.2 1.0}
fet xmn_g3 n 0.42 4 98.0 $yn {VSS strobe} {clkn 11.0} {1.0 3.2}
fet xmn_clear n 0.42 0.15 102.5 $yn {VSS clear} {CMP_EN 15.0} {1.0 4.0}
fet xmn_q0 n 0.42 0.15 105.0 $yn {VSS CMP} {clear 15.8} {1.0 3.2}
fet xmn_q1 n 0.42 0.15 107.0 $yn {VSS CMP} {o1b 19.0} {1.0 3.2}
fet xmn_q2 n 0.42 0.15 109.0 $yn {VSS CMP} {cmpb 11.0} {1.0 3.2}
fet xmn_qb1 n 0.42 0.15 111.5 $yn {VSS cmpb} {o2b 12.6} {1.0 4.0}
fet xmn_qb2 n 0.42 0.15 113.5 $yn {VSS cmpb} {CMP 14.2} {1.0 4.0}

# the same columns, PMOS, gates down and strips up
fet xmp_bs p 1 0.15 49.0 $yp {VDD vs} {clear 15.8} {28.0 25.6}
fet xpd_ib p 0.42 0.15 50.5 $yp {VDD IB} {EN 17.4} {28.0 26.4}
fet xmp_ib p 4 4 55.5 $yp {IB vs} {IB 11.0} {26.4 25.6}
fet xmp_nb p 4 4 61.5 $yp {vs nb} {IB 11.0} {25.6 25.6}
fet xmp_i1 p 0.42 1 67.5 $yp {o1b VDD} {o1 11.8} {25.6 28.0}
fet xmp_sx1 p 0.42 1 70.5 $yp {VDD o1} {o2 14.2} {28.0 26.4}
fet xmp_r1 p 0.5 0.15 74.0 $yp {o1 VDD} {strobe 18.2} {26.4 28.0}
fet xmp_r3 p 0.5 0.15 75.5 $yp {x1 VDD} {strobe 18.2} {27.2 28.0}
fet xmp_r4 p 0.5 0.15 80.5 $yp {VDD x2} {strobe 18.2} {28.0 27.2}
fet xmp_r2 p 0.5 0.15 82.0 $yp {VDD o2} {strobe 18.2} {28.0 26.4}
fet xmp_sx2 p 0.42 1 85.5 $yp {o2 VDD} {o1 11.8} {26.4 28.0}
fet xmp_i2 p 0.42 1 88.5 $yp {VDD o2b} {o2 14.2} {28.0 25.6}
fet xmp_g1 p 0.42 0.15 92.0 $yp {VDD clkn} {CLK 11.8} {28.0 25.6}
fet xmp_g2 p 0.42 0.15 94.0 $yp {clkn VDD} {CMP_EN 15.0} {25.6 28.0}
fet xmp_g3 p 0.42 2 98.0 $yp {VDD strobe} {clkn 11.0} {28.0 25.6}
fet xmp_clear p 0.42 0.15 102.5 $yp {VDD clear} {CMP_EN 15.0} {28.0 25.6}
fet xmp_q0 p 0.84 0.15 105.0 $yp {VDD q0} {clear 15.8} {28.0 26.4}
fet xmp_q1 p 0.84 0.15 107.0 $yp {q0 q1} {o1b 19.0} {26.4 25.6}
fet xmp_q2 p 0.84 0.15 109.0 $yp {q1 CMP} {cmpb 11.0} {25.6 26.4}
fet xmp_qb1 p 0.84 0.15 111.5 $yp {VDD qb1} {o2b 12.6} {28.0 25.6}
fet xmp_qb2 p 0.84 0.15 113.5 $yp {qb1 cmpb} {CMP 14.2} {25.6 26.4}

rect nwell 47.8 19.7 116.8 26.7
tap_line n 48.0 26.0 116.4
foreach x {58.5 78.0 116.0} { tap_tie VDD $x 26.0 28.0 }

# straps between the channels, the StrongARM's mirrored about xa
strap nb 64.4 {3.2 25.6}
strap o1b 66.0 {4.0 19.0 25.6}
strap o1 71.9 {4.8 11.8 26.4}
strap x1 72.8 {4.0 27.2}
strap x2 83.2 {4.0 27.2}
strap o2 84.1 {4.8 14.2 26.4}
strap o2b 90.0 {4.8 12.6 25.6}
strap clkn 95.2 {4.0 11.0 25.6}
strap strobe 101.0 {3.2 18.2 25.6}
strap clear 103.6 {4.0 15.8 25.6}
strap CMP 110.2 {3.2 14.2 26.4}
strap cmpb 114.7 {4.0 11.0 26.4}
strap IB 52.2 {11.0 26.4 68.3}

# MIM capacitors
# The generator puts the top plate 0.73 left of the cell's origin. Bottom
# plates all lie on one metal3 plate at VSS. The kickback pair (chm, chp) and
# the latch pairs stand mirrored about xa in position, drawn alike, each top
# plate taken down on metal4 to its track.

proc mim {name w x y} {
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$x + 0.73}] $y [list w $w l $w]
}
set ycap_s 33.5
set ycap_b 49.6
mim xcx1 7 [expr {$xa - 6.0}] $ycap_s
mim xcx2 7 [expr {$xa + 6.0}] $ycap_s
mim xco1 4 [expr {$xa - 15.0}] $ycap_s
mim xco2 4 [expr {$xa + 15.0}] $ycap_s
mim xchm 22 [expr {$xa - 12.5}] $ycap_b
mim xchp 22 [expr {$xa + 12.5}] $ycap_b
rect m3 53.0 29.4 106.0 61.2

proc plate_down {net x ytop ytrack} {
    rect m4 [expr {$x - 0.3}] [expr {$ytrack - 0.3}] [expr {$x + 0.3}] $ytop
    rect via3 [expr {$x - 0.16}] [expr {$ytrack - 0.16}] [expr {$x + 0.16}] [expr {$ytrack + 0.16}]
    track $net $ytrack $x
}
plate_down x1 [expr {$xa - 6.0}] [expr {$ycap_s - 2.0}] 27.2
plate_down x2 [expr {$xa + 6.0}] [expr {$ycap_s - 2.0}] 27.2
plate_down o1 [expr {$xa - 15.0}] [expr {$ycap_s - 1.0}] 26.4
plate_down o2 [expr {$xa + 15.0}] [expr {$ycap_s - 1.0}] 26.4
plate_down pm [expr {$xa - 20.0}] [expr {$ycap_b - 9.0}] 12.6
plate_down pp [expr {$xa + 20.0}] [expr {$ycap_b - 9.0}] 13.4

# supplies
# metal4 bars along the bottom (VSS) and top (VDD), over a metal3 VSS bus
rect m4 0.0 0.0 $width 2.0
rect m3 0.0 0.4 $width 1.6
for {set x 0.5} {$x < $width - 1.0} {set x [expr {$x + 4.0}]} {
    via_fill via3 $x 0.4 [expr {$x + 2.0}] 1.6
}
rect m4 0.0 [expr {$height - 2.0}] $width $height
# VDD down to the left track and the PMOS track, VSS up to the left track
# and the capacitor plate
foreach {x y} [list 1.0 $vdd_l 49.0 $vdd_r 115.5 $vdd_r] {
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] $height
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    track VDD $y $x
}
rect m4 2.3 0.0 2.9 [expr {$vss_l + 0.3}]
rect via3 2.44 [expr {$vss_l - 0.16}] 2.76 [expr {$vss_l + 0.16}]
track VSS $vss_l 2.6
rect m4 103.7 0.0 104.3 45.0
via_fill via3 103.7 35.0 104.3 45.0

# ports reach the edges
track INP 11.0 0.2
track INN 11.8 0.2
foreach {net y} {CLK 11.8 CMP 14.2 CMP_EN 15.0 ENB 16.6 EN 17.4} {
    track $net $y [expr {$width - 0.2}]
}
track VSS $vss 0.2
track VSS $vss [expr {$width - 0.2}]

draw_tracks

# ports, in the order of the .subckt line
# VDD VSS EN ENB CMP_EN CLK IB INP INN CMP
pin VDD m4 50.0 [expr {$height - 2.0}] 60.0 $height 1
pin VSS m4 50.0 0.0 60.0 2.0 2
pin EN m3 [expr {$width - 1.2}] 17.2 $width 17.6 3
pin ENB m3 [expr {$width - 1.2}] 16.4 $width 16.8 4
pin CMP_EN m3 [expr {$width - 1.2}] 14.8 $width 15.2 5
pin CLK m3 [expr {$width - 1.2}] 11.6 $width 12.0 6
rect m3 51.9 67.5 52.5 $height
pin IB m3 51.9 67.5 52.5 $height 7
pin INP m3 0.0 10.8 1.2 11.2 8
pin INN m3 0.0 11.6 1.2 12.0 9
pin CMP m3 [expr {$width - 1.2}] 14.0 $width 14.4 10

select top cell
file mkdir build/layout
gds write build/layout/tousca_comparator.gds
quit -noprompt
