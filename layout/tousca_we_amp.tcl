# TOUSCA WE amplifier, placed from the kit's generated devices

# Origin at the lower left corner. Metal1 inside the devices and rings, metal2
# for the horizontal buses and tracks, metal3 for the vertical straps, metal4
# for the supply bars and the MIM top plate. Units are um.

drc off
units microns
snap internal
load tousca_we_amp
source [file join [file dirname [info script]] paint.tcl]

# helpers of this cell

# Strap channel left of the devices, one 2 um metal3 strap per net. Every
# connection onto a strap is recorded, and the straps are drawn last over the
# span of their connections.
set strap_nets {VREF_WE WE GATE flat_top flat_drive VSS VDD fold_we fold_ref tail
    bias_n IB casc_p mirror replica replica_sink clamp_bias flat_n flat_mirror}
set x 31.0
foreach net $strap_nets {
    set sx($net) $x
    set span($net) {}
    set x [expr {$x + 2.6}]
}
set xg [expr {$x + 2.4}]

proc mark {net y0 y1} {
    global span
    lappend span($net) $y0 $y1
}

# a bus from y0 to y1 onto its strap
proc tie_bus {net y0 y1} {
    global sx
    via_fill via2 $sx($net) $y0 [expr {$sx($net) + 2.0}] $y1
    mark $net [expr {$y0 - 0.1}] [expr {$y1 + 0.1}]
}

# a 0.32 um track centred on y onto its strap
proc tie_track {net y} {
    global sx
    rect via2 [expr {$sx($net) + 0.5}] [expr {$y - 0.14}] [expr {$sx($net) + 1.5}] [expr {$y + 0.14}]
    mark $net [expr {$y - 0.3}] [expr {$y + 0.3}]
}

proc track {y x0 x1} {
    rect m2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal1 up to metal4 over one rectangle
proc stack4 {x0 y0 x1 y1} {
    foreach layer {m1 m2 m3 m4} { rect $layer $x0 $y0 $x1 $y1 }
    foreach via {via1 via2 via3} { via_fill $via $x0 $y0 $x1 $y1 }
}

# One finger of a small device with its gate contact on top. Source and drain
# strips run down on metal1 to their tracks below the row, the gate runs up to
# its track above. The generator keeps the channel on the cell origin whatever
# the contacts, so the finger stays centred on (x, y).
proc finger {name gen pol w l x y s d g below above} {
    place $name $gen $x $y [list w $w l $l nf 1 guard 0 topc 1 botc 0]
    set so [expr {$l / 2.0 + 0.145}]
    foreach xs [list [expr {$x - $so}] [expr {$x + $so}]] net [list $s $d] {
        set yt [dict get $below $net]
        rect m1 [expr {$xs - 0.13}] [expr {$yt - 0.16}] [expr {$xs + 0.13}] $y
        via1_at $xs $yt
    }
    lassign [gate_rows $pol $w] gy0 gy1
    set yt [dict get $above $g]
    rect m1 [expr {$x - 0.13}] [expr {$y + $gy0}] [expr {$x + 0.13}] [expr {$yt + 0.16}]
    via1_at $x $yt
}

# Track positions: the first net sits nearest the row.
proc tracks_below {y w nets} {
    set t {}
    set k 0
    foreach net $nets {
        dict set t $net [expr {$y - $w / 2.0 - 0.8 - 0.6 * $k}]
        incr k
    }
    return $t
}
proc tracks_above {y w nets} {
    set t {}
    set k 0
    foreach net $nets {
        dict set t $net [expr {$y + $w / 2.0 + 1.0 + 0.6 * $k}]
        incr k
    }
    return $t
}

# A row of small devices. Each entry is {name gen w l fingers source drain
# gate}; the fingers of one device sit at a pitch of l + 1 and devices are
# 0.6 um further apart, lvt ones 2 um. Returns the x of every connection,
# under b:NET for the strips and a:NET for the gates, and the row's end.
proc small_row {pol x0 y devices below above} {
    set x $x0
    set lprev ""
    set reach {}
    foreach dev $devices {
        lassign $dev name gen w l count s d g
        set gap [expr {[string match *lvt $gen] ? 2.0 : 0.6}]
        if {$lprev ne ""} {
            set x [expr {$x + $lprev / 2.0 + 1.0 + $gap + $l / 2.0}]
        } else {
            set x [expr {$x + $l / 2.0 + 0.29}]
        }
        for {set k 1} {$k <= $count} {incr k} {
            if {$k > 1} { set x [expr {$x + $l + 1.0}] }
            set tag [expr {$count > 1 ? "${name}_$k" : $name}]
            finger $tag $gen $pol $w $l $x $y $s $d $g $below $above
            set so [expr {$l / 2.0 + 0.145}]
            dict lappend reach b:$s [expr {$x - $so}]
            dict lappend reach b:$d [expr {$x + $so}]
            dict lappend reach a:$g $x
        }
        # an lvt device keeps its 2 um from the next one too, for the implant
        set lprev $l
        if {[string match *lvt $gen]} { set lprev [expr {$l + 1.4}] }
    }
    dict set reach end [expr {$x + $lprev / 2.0 + 0.29}]
    return $reach
}

# Draw the tracks of a row: from the net's left strap (if any) or its first
# use, to its last use, or on to x_right for nets that leave on the right.
proc row_tracks {reach below above right} {
    global sx
    foreach {side tracks} [list b $below a $above] {
        dict for {net y} $tracks {
            if {![dict exists $reach $side:$net]} continue
            set xs [dict get $reach $side:$net]
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
            if {[info exists sx($net)] && $sx($net) < $x0} {
                set x0 $sx($net)
                tie_track $net $y
            }
            if {[dict exists $right $net]} {
                set x1 [dict get $right $net]
            }
            track $y $x0 $x1
        }
    }
}

# One row of the input pair (after the control amplifier's pair_row): A takes
# its gate through the top contacts, B through the bottom ones, each on its own
# metal2 bar that ends on its strap.
proc pair_row {tag gen pol w l pitch x0 y pattern nets buses ring} {
    global sx
    set n [llength $pattern]
    set so [expr {$l / 2.0 + 0.145}]
    lassign [gate_rows $pol $w] gy0 gy1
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
    set ya [expr {$y + $gc}]
    rect m2 $sx(WE) [expr {$ya - 0.28}] [expr {$last(A) + 0.65}] [expr {$ya + 0.28}]
    tie_bus WE [expr {$ya - 0.28}] [expr {$ya + 0.28}]
    set yb [expr {$y - $gc}]
    rect m2 $sx(VREF_WE) [expr {$yb - 0.28}] [expr {$last(B) + 0.65}] [expr {$yb + 0.28}]
    tie_bus VREF_WE [expr {$yb - 0.28}] [expr {$yb + 0.28}]
}

# ring to its supply strap through a metal2 stub on the left wall
proc ring_tie {net xr y} {
    global sx
    rect m2 $sx($net) [expr {$y - 0.3}] [expr {$xr + 0.2}] [expr {$y + 0.3}]
    via1_strip $xr [expr {$y - 0.2}] [expr {$y + 0.2}]
    tie_bus $net [expr {$y - 0.3}] [expr {$y + 0.3}]
}

# tail and bias_n units
# w = 0.5, l = 10 fingers: T = xtail, N = xbias_n, R = xreplica_sink, with
# a dummy at each row end and one more to fill the 64 places.

set tl 10.0
set tw 0.5
set tpitch 11.0
set tbelow_nets {VSS tail bias_n replica_sink}
set tabove_nets {bias_n VSS}
set ty0 7.0
set trows {
    {D T T T T T T T T T T T T T T T T D}
    {D T T T T T R R N R R T T T T T T D}
    {D T T T T T T T R D T T T T T T T D}
    {D T T T T T T T T T T T T T T T T D}
}
set tnets {T {VSS tail bias_n} N {VSS bias_n bias_n} R {VSS replica_sink bias_n} D {VSS VSS VSS}}
set tdev {T xtail N xbias_n R xreplica_sink D xtail_dummy}
set tx0 [expr {$xg + 1.0 + $tl / 2.0 + 0.29}]
set count {}
set y $ty0
set trow_y {}
foreach pattern $trows {
    set below [tracks_below $y $tw $tbelow_nets]
    set above [tracks_above $y $tw $tabove_nets]
    set reach {}
    set c 0
    foreach letter $pattern {
        set x [expr {$tx0 + $c * $tpitch}]
        set dev [dict get $tdev $letter]
        dict incr count $dev
        lassign [dict get $tnets $letter] s d g
        finger ${dev}_[dict get $count $dev] sky130_fd_pr__nfet_01v8 n $tw $tl $x $y $s $d $g $below $above
        dict lappend reach b:$s [expr {$x - $tl / 2.0 - 0.145}]
        dict lappend reach b:$d [expr {$x + $tl / 2.0 + 0.145}]
        dict lappend reach a:$g $x
        incr c
    }
    row_tracks $reach $below $above {}
    lappend trow_y $y
    set y [expr {$y + 5.6}]
}
set tx1 [expr {$tx0 + 17 * $tpitch + $tl / 2.0 + 0.29 + 1.0}]
set tring [list $xg [expr {$ty0 - 4.6}] $tx1 [expr {[lindex $trow_y end] + 3.4}]]
tap_ring p {*}$tring
ring_tie VSS $xg [expr {$ty0 - 4.0}]
set xright $tx1

# input pair
# Two rows of w = 8, l = 4 fingers, A = xin_we (WE), B = xin_ref (VREF_WE),
# ABBA repeated over BAAB repeated, a dummy at each row end, in one VSS ring.

set py1 [expr {[lindex $tring 3] + 9.0}]
set py0 [expr {$py1 + 10.5}]
set ppitch 5.0
set px0 [expr {$xg + 1.0 + 2.29}]
set pring [list $xg [expr {$py1 - 5.5}] [expr {$px0 + 33 * $ppitch + 3.29}] [expr {$py0 + 5.5}]]
set pbus {fold_we {1.6 3.7} tail {-1.0 1.0} fold_ref {-3.7 -1.6}}
set row_a [concat D [lrepeat 8 A B B A] D]
set row_b [concat D [lrepeat 8 B A A B] D]
foreach y [list $py0 $py1] pattern [list $row_a $row_b] r {0 1} {
    pair_row p$r sky130_fd_pr__nfet_01v8 n 8 4 $ppitch $px0 $y $pattern \
        {A {tail fold_we} B {tail fold_ref}} $pbus [list [lindex $pring 0] [lindex $pring 2]]
    set xl [expr {$px0 + 32 * $ppitch + 2.5}]
    dict for {net b} $pbus {
        lassign $b b0 b1
        rect m2 $sx($net) [expr {$y + $b0}] $xl [expr {$y + $b1}]
        tie_bus $net [expr {$y + $b0}] [expr {$y + $b1}]
    }
}
tap_ring p {*}$pring
ring_tie VSS $xg [expr {$py1 - 5.25}]
rect m1 [expr {$xg - 0.115}] [lindex $tring 3] [expr {$xg + 0.115}] [lindex $pring 1]

# small NMOS devices

set ny [expr {[lindex $pring 3] + 17.5}]
set nw 8.0
set nbelow_nets {VSS low_we low_out mirror GATE casc_p replica_sink replica flat_n
    flat_drive flat_top flat_mirror clamp_bias VDD bias_n}
set nabove_nets {bias_n mirror FAST flat_n flat_top flat_drive clamp_bias ENB FASTB}
set nbelow [tracks_below $ny $nw $nbelow_nets]
set nabove [tracks_above $ny $nw $nabove_nets]
set nf sky130_fd_pr__nfet_01v8
set ndevices [list \
    [list xcasc_sink $nf 0.5 20 1 VSS casc_p bias_n] \
    [list xncasc_we $nf 8 0.5 1 low_we mirror bias_n] \
    [list xncasc_out $nf 8 0.5 1 low_out GATE bias_n] \
    [list xload_we $nf 4 2 1 VSS low_we mirror] \
    [list xload_out $nf 4 2 1 VSS low_out mirror] \
    [list xreplica_on $nf 1 0.15 1 replica_sink replica FAST] \
    [list xreplica_flat $nf 4 4 4 VSS replica_sink flat_n] \
    [list xflat_n $nf 4 4 4 VSS flat_n flat_n] \
    [list xflat_sense $nf 4 4 4 VSS flat_drive flat_top] \
    [list xflat_follow $nf 8 1 1 flat_top flat_mirror flat_drive] \
    [list xshift $nf 2 1 1 replica clamp_bias clamp_bias] \
    [list xclamp $nf 4 1 6 GATE VDD clamp_bias] \
    [list xoff_n $nf 0.5 0.15 1 VSS bias_n ENB] \
    [list xoff_mirror $nf 0.5 0.15 1 VSS mirror ENB] \
    [list xoff_clamp $nf 0.5 0.15 1 VSS clamp_bias FASTB] \
    [list xoff_clamp_en $nf 0.5 0.15 1 VSS clamp_bias ENB] \
    [list xoff_flat $nf 0.5 0.15 1 VSS flat_drive FASTB]]
set nreach [small_row n [expr {$xg + 1.0}] $ny $ndevices $nbelow $nabove]
set nend [dict get $nreach end]
set nring [list $xg [expr {[dict get $nbelow bias_n] - 0.9}] [expr {$nend + 1.0}] \
    [expr {[dict get $nabove FASTB] + 0.9}]]
tap_ring p {*}$nring
ring_tie VSS $xg [dict get $nbelow VSS]

# clamp replica
# w = 8, l = 16 fingers as MP_PASS's, in series from VDD down to the replica
# node, which is also their gate. A dummy at each row end.

set ry [expr {[lindex $nring 3] + 9.0}]
set rpitch 17.0
set rx0 [expr {$xg + 1.0 + 8.29}]
set rring [list $xg [expr {$ry - 5.5}] [expr {$rx0 + 5 * $rpitch + 9.29}] [expr {$ry + 5.5}]]
lassign [gate_rows p 8] gy0 gy1
set rgc [expr {($gy0 + $gy1) / 2.0}]
set so [expr {8.0 + 0.145}]
foreach c {0 1 2 3 4 5} {
    set x [expr {$rx0 + $c * $rpitch}]
    if {$c == 0 || $c == 5} {
        place xreplica_dummy_[expr {$c == 0 ? 1 : 2}] sky130_fd_pr__pfet_01v8 $x $ry \
            {w 8 l 16 nf 1 guard 0 topc 1 botc 1}
        dummy_tie $x $ry 8 16 $gy1 [list [lindex $rring 0] [lindex $rring 2]] [expr {$c == 0}]
        continue
    }
    place xreplica_$c sky130_fd_pr__pfet_01v8 $x $ry {w 8 l 16 nf 1 guard 0 topc 1 botc 1}
    if {$c < 4} {
        # drain strip to the next finger's source strip
        rect m1 [expr {$x + $so - 0.115}] [expr {$ry - 3.0}] [expr {$x + $rpitch - $so + 0.115}] [expr {$ry + 3.0}]
    }
}
set xfirst [expr {$rx0 + $rpitch}]
set xlast [expr {$rx0 + 4 * $rpitch}]
# gate bar, joined to the last drain
rect m1 [expr {$xfirst - 7.98}] [expr {$ry + $gy0}] [expr {$xlast + 7.98}] [expr {$ry + $gy1}]
rect m1 [expr {$xlast + 7.9}] [expr {$ry + 3.0}] [expr {$xlast + $so + 0.115}] [expr {$ry + $gy1}]
rect m1 [expr {$xfirst - 0.65}] [expr {$ry + $rgc - 0.13}] [expr {$xfirst + 0.65}] [expr {$ry + $rgc + 0.13}]
rect via1 [expr {$xfirst - 0.6}] [expr {$ry + $rgc - 0.13}] [expr {$xfirst + 0.6}] [expr {$ry + $rgc + 0.13}]
rect m2 $sx(replica) [expr {$ry + $rgc - 0.28}] [expr {$xfirst + 0.65}] [expr {$ry + $rgc + 0.28}]
tie_bus replica [expr {$ry + $rgc - 0.28}] [expr {$ry + $rgc + 0.28}]
# first source to VDD
via1_strip [expr {$xfirst - $so}] [expr {$ry - 0.9}] [expr {$ry + 0.9}]
rect m2 $sx(VDD) [expr {$ry - 1.0}] [expr {$xfirst - $so + 0.2}] [expr {$ry + 1.0}]
via1_strip $xg [expr {$ry - 0.9}] [expr {$ry + 0.9}]
tie_bus VDD [expr {$ry - 1.0}] [expr {$ry + 1.0}]
tap_ring n {*}$rring

# small PMOS devices

set sy [expr {[lindex $rring 3] + 17.5}]
set sw 8.0
set sbelow_nets {VDD IB bias_n shift_feed flat_feed casc_p fold_we mirror fold_ref GATE
    clamp_bias flat_drive replica flat_mirror flat_n}
set sabove_nets {IB casc_p FASTB EN FAST flat_mirror}
set sbelow [tracks_below $sy $sw $sbelow_nets]
set sabove [tracks_above $sy $sw $sabove_nets]
set pf sky130_fd_pr__pfet_01v8
set pl sky130_fd_pr__pfet_01v8_lvt
set sdevices [list \
    [list xbias_p $pf 4 4 4 VDD IB IB] \
    [list xbias_src $pf 4 4 1 VDD bias_n IB] \
    [list xshift_src $pf 4 4 4 VDD shift_feed IB] \
    [list xflat_src $pf 4 4 1 VDD flat_feed IB] \
    [list xcasc_bias $pf 0.42 16 1 VDD casc_p casc_p] \
    [list xcasc_we $pf 8 0.5 1 fold_we mirror casc_p] \
    [list xcasc_ref $pf 8 0.5 1 fold_ref GATE casc_p] \
    [list xshift_on $pf 1 0.15 1 shift_feed clamp_bias FASTB] \
    [list xflat_on $pf 1 0.15 1 flat_feed flat_drive FASTB] \
    [list xoff_ib $pf 0.5 0.15 1 VDD IB EN] \
    [list xoff_casc $pf 0.5 0.15 1 VDD casc_p EN] \
    [list xoff_gate $pf 1 0.5 1 VDD GATE EN] \
    [list xoff_replica $pf 0.5 0.15 1 VDD replica FAST] \
    [list xoff_replica_en $pf 0.5 0.15 1 VDD replica EN] \
    [list xoff_flat_mirror $pf 0.5 0.15 1 VDD flat_mirror FAST] \
    [list xflat_p $pl 8 4 2 VDD flat_mirror flat_mirror] \
    [list xflat_out $pl 8 4 2 VDD flat_n flat_mirror]]
set sreach [small_row p [expr {$xg + 1.0}] $sy $sdevices $sbelow $sabove]
set send [dict get $sreach end]
set sring [list $xg [expr {[dict get $sbelow flat_n] - 0.9}] [expr {$send + 1.0}] \
    [expr {[dict get $sabove flat_mirror] + 0.9}]]
tap_ring n {*}$sring
ring_tie VDD $xg [dict get $sbelow VDD]

# folding sources
# Two rows of w = 4, l = 4 fingers on the IB gate line, A = xfold_we,
# B = xfold_ref, 17 of each per row, the second row the first with A and B
# swapped, a dummy at each row end, in one VDD ring.

set fy1 [expr {[lindex $sring 3] + 6.0}]
set fy0 [expr {$fy1 + 8.0}]
set fpitch 5.0
set fx0 [expr {$xg + 1.0 + 2.29}]
set fring [list $xg [expr {$fy1 - 4.0}] [expr {$fx0 + 35 * $fpitch + 3.29}] [expr {$fy0 + 4.0}]]
set fbus {fold_we {0.85 1.85} VDD {-0.5 0.5} fold_ref {-1.85 -0.85}}
set row_a [concat D [lrepeat 8 A B B A] A B D]
set row_b [concat D [lrepeat 8 B A A B] B A D]
foreach y [list $fy0 $fy1] pattern [list $row_a $row_b] r {0 1} {
    cc_row f$r sky130_fd_pr__pfet_01v8 p 4 4 $fpitch $fx0 $y $pattern \
        {A {VDD fold_we} B {VDD fold_ref}} $fbus [list [lindex $fring 0] [lindex $fring 2]] $sx(IB)
    lassign [gate_rows p 4] gy0 gy1
    set gc [expr {$y + ($gy0 + $gy1) / 2.0}]
    mark IB [expr {$gc - 0.4}] [expr {$gc + 0.4}]
    set xl [expr {$fx0 + 34 * $fpitch + 2.5}]
    dict for {net b} $fbus {
        lassign $b b0 b1
        rect m2 $sx($net) [expr {$y + $b0}] $xl [expr {$y + $b1}]
        tie_bus $net [expr {$y + $b0}] [expr {$y + $b1}]
    }
    via1_strip [lindex $fring 0] [expr {$y - 0.4}] [expr {$y + 0.4}]
}
tap_ring n {*}$fring

set height [expr {ceil(([lindex $fring 3] + 5.0) * 2.0) / 2.0}]

# clamp current resistor
# Eleven l = 125 segments in series from flat_top (top of the first) down to
# VSS (bottom of the last), left of the strap channel in a VSS ring.

set rx 3.0
set rmid [expr {$ty0 + 66.0}]
foreach k {0 1 2 3 4 5 6 7 8 9 10} {
    place xflat_r[expr {$k + 1}] sky130_fd_pr__res_high_po_0p69 [expr {$rx + 2.5 * $k}] $rmid \
        {w 0.69 l 125 guard 0}
}
foreach k {0 1 2 3 4 5 6 7 8 9} {
    set xa [expr {$rx + 2.5 * $k}]
    set ye [expr {$rmid + ($k % 2 ? 63.5 : -63.5)}]
    rect m1 [expr {$xa - 0.295}] [expr {$ye - 0.5}] [expr {$xa + 2.5 + 0.295}] [expr {$ye + 0.5}]
}
set ytop [expr {$rmid + 63.5}]
via1_strip $rx [expr {$ytop - 0.3}] [expr {$ytop + 1.1}]
rect m2 [expr {$rx - 0.3}] [expr {$ytop + 0.4}] [expr {$sx(flat_top) + 2.0}] [expr {$ytop + 1.2}]
tie_bus flat_top [expr {$ytop + 0.4}] [expr {$ytop + 1.2}]
set xend [expr {$rx + 25.0}]
set ybot [expr {$rmid - 63.5}]
rect m1 [expr {$xend - 0.3}] 1.0 [expr {$xend + 0.3}] $ybot
stack4 [expr {$xend - 1.0}] 0.6 [expr {$xend + 1.0}] 2.2
# VSS ring, which the VSS end crosses at the bottom
tap_ring p 0.6 [expr {$rmid - 66.0}] [expr {$xend + 2.4}] [expr {$rmid + 66.0}]

# The MIM sits right of the replica, clear of the rows' tracks. Its bottom
# plate (VSS) and top plate (flat_drive) reach their straps on metal2 at
# ry - 3 and ry + 3, where the replica row has no metal2.
set mx [expr {max($nend, $send) + 40.0}]
set my $ry
place xflat_cc sky130_fd_pr__cap_mim_m3_1 $mx $my {w 22 l 22}
set yb [expr {$my - 3.0}]
rect m3 [expr {$mx - 15.0}] [expr {$yb - 1.0}] [expr {$mx - 11.5}] [expr {$yb + 1.0}]
via_fill via2 [expr {$mx - 15.0}] [expr {$yb - 1.0}] [expr {$mx - 13.0}] [expr {$yb + 1.0}]
rect m2 $sx(VSS) [expr {$yb - 0.3}] [expr {$mx - 13.0}] [expr {$yb + 0.3}]
tie_bus VSS [expr {$yb - 0.3}] [expr {$yb + 0.3}]
set yt [expr {$my + 3.0}]
rect m4 [expr {$mx - 17.0}] [expr {$yt - 1.0}] [expr {$mx - 8.0}] [expr {$yt + 1.0}]
foreach layer {m2 m3} { rect $layer [expr {$mx - 17.0}] [expr {$yt - 1.0}] [expr {$mx - 15.0}] [expr {$yt + 1.0}] }
foreach via {via2 via3} { via_fill $via [expr {$mx - 17.0}] [expr {$yt - 1.0}] [expr {$mx - 15.0}] [expr {$yt + 1.0}] }
rect m2 $sx(flat_drive) [expr {$yt - 0.3}] [expr {$mx - 16.0}] [expr {$yt + 0.3}]
tie_bus flat_drive [expr {$yt - 0.3}] [expr {$yt + 0.3}]

# FAST and FASTB straps at the right, then the pin column

set xr0 [expr {max($xright, [lindex $fring 2], [lindex $sring 2], [lindex $nring 2]) + 2.0}]
set xfastb $xr0
set xfast [expr {$xr0 + 2.6}]
set width [expr {ceil(($xfast + 6.0) * 2.0) / 2.0}]
set pin_x [expr {$width - 2.0}]

foreach row [list [list $nreach $nbelow $nabove] [list $sreach $sbelow $sabove]] {
    lassign $row reach below above
    set right [dict create FAST [expr {$xfast + 2.0}] FASTB [expr {$xfastb + 2.0}] \
        IB $width EN $width ENB $width]
    row_tracks $reach $below $above $right
}
foreach net {FAST FASTB} x [list $xfast $xfastb] {
    set y0 [dict get $nabove $net]
    set y1 [dict get $sabove $net]
    foreach y [list $y0 $y1] {
        rect via2 [expr {$x + 0.5}] [expr {$y - 0.14}] [expr {$x + 1.5}] [expr {$y + 0.14}]
    }
}
# FAST and FASTB leave through the gap between the replica and the NMOS row
set yfast [expr {[lindex $nring 3] + 2.0}]
set yfastb [expr {[lindex $nring 3] + 3.4}]
rect m3 $xfast [expr {[dict get $nabove FAST] - 0.3}] [expr {$xfast + 2.0}] [expr {[dict get $sabove FAST] + 0.3}]
rect m3 $xfastb [expr {[dict get $nabove FASTB] - 0.3}] [expr {$xfastb + 2.0}] [expr {[dict get $sabove FASTB] + 0.3}]
foreach net {FAST FASTB} x [list $xfast $xfastb] y [list $yfast $yfastb] {
    rect m2 $x [expr {$y - 0.3}] $width [expr {$y + 0.3}]
    via_fill via2 $x [expr {$y - 0.3}] [expr {$x + 2.0}] [expr {$y + 0.3}]
    via_fill via2 $pin_x [expr {$y - 0.3}] $width [expr {$y + 0.3}]
    rect m3 $pin_x [expr {$y - 0.3}] $width [expr {$y + 0.3}]
}
foreach net {IB EN} {
    set y [dict get $sabove $net]
    rect via2 [expr {$width - 1.5}] [expr {$y - 0.14}] [expr {$width - 0.5}] [expr {$y + 0.14}]
    rect m3 $pin_x [expr {$y - 0.17}] $width [expr {$y + 0.17}]
}
set y [dict get $nabove ENB]
rect via2 [expr {$width - 1.5}] [expr {$y - 0.14}] [expr {$width - 0.5}] [expr {$y + 0.14}]
rect m3 $pin_x [expr {$y - 0.17}] $width [expr {$y + 0.17}]

# VREF_WE out to the left edge over the resistors
set yvref [expr {$rmid + 10.0}]
rect m2 0.3 [expr {$yvref - 0.3}] [expr {$sx(VREF_WE) + 2.0}] [expr {$yvref + 0.3}]
tie_bus VREF_WE [expr {$yvref - 0.3}] [expr {$yvref + 0.3}]
rect m3 0.0 [expr {$yvref - 0.6}] 2.0 [expr {$yvref + 0.6}]
via_fill via2 0.3 [expr {$yvref - 0.4}] 2.0 [expr {$yvref + 0.4}]

# supplies: straps onto the bars, rings onto the bars at their outer walls
mark WE 0.0 1.0
mark GATE 0.0 1.0
mark VSS 0.0 2.5
mark VDD [expr {$height - 2.5}] $height
via_fill via3 $sx(VSS) 0.0 [expr {$sx(VSS) + 2.0}] 2.5
via_fill via3 $sx(VDD) [expr {$height - 2.5}] [expr {$sx(VDD) + 2.0}] $height

# straps
foreach net $strap_nets {
    if {[llength $span($net)] == 0} continue
    set lo [tcl::mathfunc::min {*}$span($net)]
    set hi [tcl::mathfunc::max {*}$span($net)]
    rect m3 $sx($net) $lo [expr {$sx($net) + 2.0}] $hi
}

# supply bars
rect m4 0.0 [expr {$height - 2.5}] $width $height
rect m4 0.0 0.0 $width 2.5

# ports
# in the order of the .subckt line: VDD VSS EN ENB FAST FASTB IB VREF_WE WE GATE
pin VDD m4 0.0 [expr {$height - 2.5}] $width $height 1
pin VSS m4 0.0 0.0 $width 2.5 2
set y [dict get $sabove EN]
pin EN m3 $pin_x [expr {$y - 0.17}] $width [expr {$y + 0.17}] 3
set y [dict get $nabove ENB]
pin ENB m3 $pin_x [expr {$y - 0.17}] $width [expr {$y + 0.17}] 4
pin FAST m3 $pin_x [expr {$yfast - 0.3}] $width [expr {$yfast + 0.3}] 5
pin FASTB m3 $pin_x [expr {$yfastb - 0.3}] $width [expr {$yfastb + 0.3}] 6
set y [dict get $sabove IB]
pin IB m3 $pin_x [expr {$y - 0.17}] $width [expr {$y + 0.17}] 7
pin VREF_WE m3 0.0 [expr {$yvref - 0.6}] 2.0 [expr {$yvref + 0.6}] 8
pin WE m3 $sx(WE) 0.0 [expr {$sx(WE) + 2.0}] 1.0 9
pin GATE m3 $sx(GATE) 0.0 [expr {$sx(GATE) + 2.0}] 1.0 10

puts "tousca_we_amp: $width x $height um"
select top cell
file mkdir build/layout
gds write build/layout/tousca_we_amp.gds
quit -noprompt
