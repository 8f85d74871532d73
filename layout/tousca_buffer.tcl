# TOUSCA readout buffer, placed from the kit's generated devices

# Origin at the lower left corner. Each device row has its nets on metal3
# tracks just above and below it, reached by metal2 stubs from every strip
# and gate. The tracks run right to a column of metal2 straps, which carries
# the nets between rows and out to the capacitors and the ports. Metal4
# holds the supply bars and the MIM top plates. Units are um.

drc off
units microns
snap internal
load tousca_buffer
source [file join [file dirname [info script]] paint.tcl]

set width 186.0
set height 60.0

# helpers of this cell

proc track {y x0 x1} {
    rect m3 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
}

# metal2 stub from a via1 at (x, y) to the metal3 track at ybus
proc stub {x y ybus} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$ybus > $y} {
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$ybus + 0.25}]
    } else {
        rect m2 [expr {$x - 0.2}] [expr {$ybus - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect via2 [expr {$x - 0.14}] [expr {$ybus - 0.14}] [expr {$x + 0.14}] [expr {$ybus + 0.14}]
}

# via2 where a track crosses a metal2 strap
proc tap {x y} {
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc strap {x y0 y1} {
    rect m2 [expr {$x - 0.3}] [expr {$y0 - 0.3}] [expr {$x + 0.3}] [expr {$y1 + 0.3}]
    tap $x $y0
    tap $x $y1
}

# metal1 of a ring taken to a supply track on metal3
proc ring_tie {x y0 ytrack} {
    rect m1 [expr {$x - 0.2}] [expr {min($y0, $ytrack) - 0.3}] [expr {$x + 0.2}] [expr {max($y0, $ytrack) + 0.3}]
    rect via1 [expr {$x - 0.13}] [expr {$ytrack - 0.13}] [expr {$x + 0.13}] [expr {$ytrack + 0.13}]
    tap $x $ytrack
}

# One finger with a stub from each strip and from its gate. The gate is
# taken from the top contact when its track is above the row, otherwise
# from the bottom one.
proc finger {name gen pol x y w l srcleft ysrc ydrain ygate} {
    place $name $gen $x $y [list w $w l $l nf 1 guard 0 topc 1 botc 1]
    set so [expr {$l / 2.0 + 0.145}]
    set xs [expr {$srcleft ? $x - $so : $x + $so}]
    set xd [expr {$srcleft ? $x + $so : $x - $so}]
    foreach xstrip [list $xs $xd] ybus [list $ysrc $ydrain] {
        via1_strip $xstrip [expr {$y - 0.13}] [expr {$y + 0.13}]
        stub $xstrip $y $ybus
    }
    lassign [gate_rows $pol $w] gy0 gy1
    set gc [expr {($gy0 + $gy1) / 2.0}]
    set yg [expr {$ygate > $y ? $y + $gc : $y - $gc}]
    rect m1 [expr {$x - 0.2}] [expr {$yg - 0.13}] [expr {$x + 0.2}] [expr {$yg + 0.13}]
    stub $x $yg $ygate
}

# A short switch, whose strips sit too close for three stubs. The source
# and drain can each be jogged out on metal1 (jog -1 left, 1 right, 0 none),
# and the gate via is moved clear of the pad on the side of its track.
proc short_switch {name gen pol x y w l ysrc jsrc ydrain jdrain ygate} {
    place $name $gen $x $y [list w $w l $l nf 1 guard 0 topc 1 botc 1]
    set so [expr {$l / 2.0 + 0.145}]
    foreach xstrip [list [expr {$x - $so}] [expr {$x + $so}]] ybus [list $ysrc $ydrain] jog [list $jsrc $jdrain] {
        if {$jog == 0} {
            via1_strip $xstrip [expr {$y - 0.13}] [expr {$y + 0.13}]
            stub $xstrip $y $ybus
        } else {
            set xj [expr {$xstrip + $jog * 0.7}]
            set xa [expr {$xstrip - $jog * 0.1}]
            set xb [expr {$xj + $jog * 0.2}]
            rect m1 [expr {min($xa, $xb)}] [expr {$y - 0.15}] [expr {max($xa, $xb)}] [expr {$y + 0.15}]
            stub $xj $y $ybus
        }
    }
    # the unused pad is widened to the least metal1 area
    lassign [gate_rows $pol $w] gy0 gy1
    if {$ygate > $y} {
        rect m1 [expr {$x - 0.2}] [expr {$y + $gy0}] [expr {$x + 0.2}] [expr {$y + $gy1 + 0.6}]
        rect m1 [expr {$x - 0.2}] [expr {$y - $gy1}] [expr {$x + 0.2}] [expr {$y - $gy0}]
        stub $x [expr {$y + $gy1 + 0.3}] $ygate
    } else {
        rect m1 [expr {$x - 0.2}] [expr {$y - $gy1 - 0.6}] [expr {$x + 0.2}] [expr {$y - $gy0}]
        rect m1 [expr {$x - 0.2}] [expr {$y + $gy0}] [expr {$x + 0.2}] [expr {$y + $gy1}]
        stub $x [expr {$y - $gy1 - 0.3}] $ygate
    }
}

# A matched row: letters per column, D for a dummy. Each letter maps to
# {instance gate-track source-track drain-track}, and the k-th finger of a
# letter becomes instance_k. The left half has its sources on the left.
proc matched_row {gen pol w l pitch x0 y pattern devices ring tag} {
    lassign [gate_rows $pol $w] gy0 gy1
    set n [llength $pattern]
    for {set c 0} {$c < $n} {incr c} {
        set x [expr {$x0 + $c * $pitch}]
        set letter [lindex $pattern $c]
        if {$letter eq "D"} {
            incr count(D)
            place ${tag}_dummy_$count(D) $gen $x $y [list w $w l $l nf 1 guard 0 topc 1 botc 1]
            dummy_tie $x $y $w $l $gy1 $ring [expr {$c == 0}]
            continue
        }
        lassign [dict get $devices $letter] inst yg ys yd
        incr count($letter)
        finger ${inst}_$count($letter) $gen $pol $x $y $w $l [expr {$c < $n / 2}] $ys $yd $yg
    }
}

# tracks

set y_vss 1.25
set y_vdd 58.75
set y_enb 3.5
set y_fb_port 4.5
set y_ib_port 5.5
set y_en_port 6.5
set y_buf_port 7.5

# strap column
set s_buf 89.0; set s_fb 90.3; set s_nbias 91.6; set s_fold_n 92.9
set s_fold_p 94.2; set s_mirror 95.5; set s_stage1 96.8; set s_ib 98.1
set s_en 99.4; set s_vdd 101.5

# NMOS unit row
# w = 2, l = 4 cells on the nbias gate line: S = xsink, N = xdiode_n,
# T = xtail, sources on VSS.

set y1 7.5
set ring1 {6.7 5.0 49.6 10.0}
matched_row sky130_fd_pr__nfet_01v8 n 2 4 5.2 10.0 $y1 {D S S N T S S D} \
    [list S [list xsink 11.3 $y_vss 12.3] N [list xdiode_n 11.3 $y_vss 11.3] \
         T [list xtail 11.3 $y_vss 13.3]] {6.7 49.6} xunit
tap_ring p {*}$ring1
ring_tie 7.2 5.0 $y_vss

# NMOS power-down switches, gates on ENB, sources jogged left to VSS
set ring1s {51.2 5.0 58.5 10.0}
short_switch xoff_nbias sky130_fd_pr__nfet_01v8 n 53.5 $y1 0.42 0.15 $y_vss -1 11.3 0 $y_enb
short_switch xoff_buf sky130_fd_pr__nfet_01v8 n 56.3 $y1 0.42 1 $y_vss -1 12.3 0 $y_enb
tap_ring p {*}$ring1s
rect m1 49.6 [expr {$y1 - 0.3}] 51.2 [expr {$y1 + 0.3}]

# input pair
# w = 1.5, l = 12 fingers, A = xin_p (VIN), B = xin_n (FB), ABBA with a
# dummy at each end, sources on tail.

set y2 18.0
set ring2 {6.7 15.5 87.3 20.5}
matched_row sky130_fd_pr__nfet_01v8 n 1.5 12 13.2 14.0 $y2 {D A B B A D} \
    {A {xin_p 21.8 13.3 23.8} B {xin_n 14.3 13.3 22.8}} {6.7 87.3} xin
tap_ring p {*}$ring2
rect m1 6.585 10.0 6.815 15.5

# cascodes
# lvt, w = 2, l = 1 fingers, A = xcas_p (to stage1), B = xcas_n (to the
# mirror), both gates on VIN, centred over the pair.

set y3 28.5
set ring3 {39.8 26.0 54.2 31.0}
matched_row sky130_fd_pr__nfet_01v8_lvt n 2 1 2.2 41.5 $y3 {D A B B A D} \
    {A {xcas_p 32.3 23.8 34.3} B {xcas_n 32.3 24.8 33.3}} {39.8 54.2} xcas
tap_ring p {*}$ring3
rect m1 39.685 20.5 39.915 26.0

# mirror loads
# lvt, w = 2, l = 8 fingers, A = xload_d (diode), B = xload_o, gates on the
# mirror node, sources on the ring's top wall, which carries VDD on metal3.

set y4 39.0
set ring4 {6.5 36.3 63.5 41.7}
matched_row sky130_fd_pr__pfet_01v8_lvt p 2 8 9.2 12.0 $y4 {D A B B A D} \
    {A {xload_d 35.3 41.7 35.3} B {xload_o 35.3 41.7 34.3}} {6.5 63.5} xload
tap_ring n {*}$ring4
track 41.7 6.5 63.5
foreach x {10.0 35.0 60.0} {
    rect m1 [expr {$x - 0.2}] 41.4 [expr {$x + 0.2}] 42.0
    rect via1 [expr {$x - 0.13}] 41.57 [expr {$x + 0.13}] 41.83
    tap $x 41.7
}

# bias and PMOS switches
# xdiode_ib and xcopy_ib (w = 2, l = 4) on IB, then the EN switches with
# their drains jogged right.

set y6 50.5
set ring6 {6.5 47.8 29.5 53.2}
finger xdiode_ib sky130_fd_pr__pfet_01v8 p 12.0 $y6 2 4 1 $y_vdd 42.9 42.9
finger xcopy_ib sky130_fd_pr__pfet_01v8 p 17.2 $y6 2 4 1 $y_vdd 43.9 42.9
short_switch xoff_ib sky130_fd_pr__pfet_01v8 p 22.5 $y6 0.42 0.15 $y_vdd 0 42.9 1 46.9
short_switch xoff_mirror sky130_fd_pr__pfet_01v8 p 25.0 $y6 0.42 0.15 $y_vdd 0 44.9 1 46.9
short_switch xoff_stage1 sky130_fd_pr__pfet_01v8 p 27.5 $y6 0.42 0.15 $y_vdd 0 45.9 1 46.9
tap_ring n {*}$ring6
rect m1 6.385 41.7 6.615 47.8
ring_tie 7.0 53.2 $y_vdd

# output device
# lvt, four w = 8, l = 1 fingers, gates down to stage1, drains to BUF.

set yo 49.0
foreach k {1 2 3 4} {
    finger xout_$k sky130_fd_pr__pfet_01v8_lvt p [expr {108.0 + 2.2 * ($k - 1)}] $yo 8 1 \
        [expr {$k % 2}] $y_vdd 40.5 39.5
}
tap_ring n 106.0 43.4 116.6 54.6
ring_tie 106.5 54.6 $y_vdd

# compensation
# xgate (1 pF) below the output device, its top plate up to stage1 and its
# bottom plate to VDD through a strap. xmiller as four 22.5 um units, 2 by
# 2, top plates joined across the gap between the unit rows.

place xgate sky130_fd_pr__cap_mim_m3_1 116.5 20.5 {w 22 l 22}
rect m4 110.0 28.0 111.0 39.9
rect m3 109.9 39.1 111.1 39.9
rect via3 110.3 39.3 110.7 39.7
rect m3 101.2 19.0 106.0 21.0
rect m2 [expr {$s_vdd - 0.3}] 19.0 [expr {$s_vdd + 0.3}] [expr {$y_vdd + 0.3}]
tap $s_vdd 20.0
tap $s_vdd $y_vdd

set mx {145.5 171.0}
set my {20.5 45.0}
set k 0
foreach y $my {
    foreach x $mx {
        incr k
        place xmiller_$k sky130_fd_pr__cap_mim_m3_1 $x $y {w 22.5 l 22.5}
    }
}
foreach x $mx {
    rect m3 [expr {$x - 12.18}] 31.0 [expr {$x + 12.18}] 34.5
    rect m4 [expr {$x - 11.5}] 31.0 [expr {$x + 10.0}] 34.5
}
rect m3 [expr {[lindex $mx 0] - 12.18}] [expr {$y_buf_port - 0.25}] [expr {[lindex $mx 1] + 12.18}] 9.5
# The gap between the unit columns is filled, because a narrow metal3 notch
# between two wide plates breaks the wide-metal spacing rule.
rect m3 [expr {[lindex $mx 0] + 12.0}] 9.0 [expr {[lindex $mx 1] - 12.0}] 56.4
rect m4 130.5 32.3 160.0 33.2
rect m4 130.5 32.3 131.3 37.9
rect m3 130.3 37.1 131.5 37.9
rect via3 130.7 37.3 131.1 37.7
track 37.5 [expr {$s_fold_p - 0.3}] 131.5
tap $s_fold_p 37.5

# tracks out to the straps

track 11.3 [expr {10.0 - 2.145 - 0.3}] [expr {$s_nbias + 0.3}]
track 12.3 [expr {10.0 + 5.2 - 2.145 - 0.3}] [expr {$s_buf + 0.3}]
track 13.3 12.0 83.0
track 14.3 [expr {14.0 + 13.2 * 2 - 0.3}] [expr {$s_fb + 0.3}]
track 21.8 0.0 [expr {14.0 + 13.2 * 4 + 0.3}]
track 22.8 [expr {14.0 + 13.2 * 2 - 6.445}] [expr {$s_fold_n + 0.3}]
track 23.8 32.9 [expr {$s_fold_p + 0.3}]
track 24.8 [expr {41.5 + 2.2 * 2 - 0.945}] [expr {$s_fold_n + 0.3}]
track 32.3 3.0 [expr {41.5 + 2.2 * 4 + 0.3}]
track 33.3 [expr {41.5 + 2.2 * 2 - 0.945}] [expr {$s_mirror + 0.3}]
track 34.3 34.0 [expr {$s_stage1 + 0.3}]
track 35.3 [expr {12.0 + 9.2 - 4.445}] [expr {$s_mirror + 0.3}]
track 39.5 [expr {$s_stage1 - 0.3}] 115.0
track 40.5 [expr {$s_buf - 0.3}] 115.5
track 42.9 [expr {12.0 - 2.445}] [expr {$s_ib + 0.3}]
track 43.9 [expr {17.2 - 0.3}] [expr {$s_nbias + 0.3}]
track 44.9 [expr {25.0 + 0.92 - 0.3}] [expr {$s_mirror + 0.3}]
track 45.9 [expr {27.5 + 0.92 - 0.3}] [expr {$s_stage1 + 0.3}]
track 46.9 [expr {22.5 - 0.3}] [expr {$s_en + 0.3}]

# supply tracks in the bars, VIN strap and the ports' rows
rect m3 0.0 0.5 $width 2.0
rect m3 0.0 58.0 $width 59.5
via_fill via3 0.0 0.5 $width 2.0
via_fill via3 0.0 58.0 $width 59.5
track $y_enb 53.0 $width
track $y_fb_port [expr {$s_fb - 0.3}] $width
track $y_ib_port [expr {$s_ib - 0.3}] $width
track $y_en_port [expr {$s_en - 0.3}] $width
track $y_buf_port [expr {$s_buf - 0.3}] $width
strap 3.3 21.8 32.3

# straps
strap $s_buf $y_buf_port 40.5
tap $s_buf 12.3
strap $s_fb $y_fb_port 14.3
strap $s_nbias 11.3 43.9
strap $s_fold_n 22.8 24.8
strap $s_fold_p 23.8 37.5
strap $s_mirror 33.3 44.9
tap $s_mirror 35.3
strap $s_stage1 34.3 45.9
tap $s_stage1 39.5
strap $s_ib $y_ib_port 42.9
strap $s_en $y_en_port 46.9

# supply bars
rect m4 0.0 [expr {$height - 2.5}] $width $height
rect m4 0.0 0.0 $width 2.5

# ports
# in the order of the .subckt line: VDD VSS EN ENB IB VIN FB BUF
pin VDD m4 0.0 [expr {$height - 2.5}] $width $height 1
pin VSS m4 0.0 0.0 $width 2.5 2
pin EN m3 [expr {$width - 2.0}] [expr {$y_en_port - 0.25}] $width [expr {$y_en_port + 0.25}] 3
pin ENB m3 [expr {$width - 2.0}] [expr {$y_enb - 0.25}] $width [expr {$y_enb + 0.25}] 4
pin IB m3 [expr {$width - 2.0}] [expr {$y_ib_port - 0.25}] $width [expr {$y_ib_port + 0.25}] 5
pin VIN m3 0.0 21.55 2.0 22.05 6
pin FB m3 [expr {$width - 2.0}] [expr {$y_fb_port - 0.25}] $width [expr {$y_fb_port + 0.25}] 7
pin BUF m3 [expr {$width - 2.0}] [expr {$y_buf_port - 0.25}] $width [expr {$y_buf_port + 0.25}] 8

select top cell
file mkdir build/layout
gds write build/layout/tousca_buffer.gds
quit -noprompt
