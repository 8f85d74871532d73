# Painting procedures shared by the leaf scripts in layout/ (sourced, never run alone)

# Every script draws in um on Magic's internal grid. Devices come from the kit's
# generators one finger per cell, so that fingers of two devices can alternate.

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

# A dummy finger at a row end: gate and both strips joined at the bottom, and
# the outer strip taken to the ring wall on its side (left when first).
proc dummy_tie {x y w l gy1 ring first} {
    set so [expr {$l / 2.0 + 0.145}]
    set ya [expr {$y - $gy1}]
    set yb [expr {$y - $w / 2.0 + 0.1}]
    rect m1 [expr {$x - $so - 0.115}] $ya [expr {$x - $l / 2.0 + 0.1}] $yb
    rect m1 [expr {$x + $l / 2.0 - 0.1}] $ya [expr {$x + $so + 0.115}] $yb
    if {$first} {
        rect m1 [expr {[lindex $ring 0] - 0.115}] [expr {$y - 0.3}] \
            [expr {$x - $so + 0.115}] [expr {$y + 0.3}]
    } else {
        rect m1 [expr {$x + $so - 0.115}] [expr {$y - 0.3}] \
            [expr {[lindex $ring 1] + 0.115}] [expr {$y + 0.3}]
    }
}

# A finger's source and drain strips onto their metal2 buses. A finger in the
# left half of a row has its source on the left strip, in the right half on
# the right strip, so that the row is symmetric about its middle.
proc finger_strips {x y so left nets buses} {
    lassign $nets snet dnet
    if {$left} {
        set xs [expr {$x - $so}]; set xd [expr {$x + $so}]
    } else {
        set xs [expr {$x + $so}]; set xd [expr {$x - $so}]
    }
    lassign [dict get $buses $snet] b0 b1
    via1_strip $xs [expr {$y + $b0 + 0.1}] [expr {$y + $b1 - 0.1}]
    lassign [dict get $buses $dnet] b0 b1
    via1_strip $xd [expr {$y + $b0 + 0.1}] [expr {$y + $b1 - 0.1}]
}

# One row of a common-centroid group.
#   pattern: letters per column, D for a dummy
#   nets:    letter -> {source drain}
#   buses:   net -> {y0 y1} about the row centre
#   ring:    {xleft xright} of the ring's centre line, for the dummy ties
#   gstrap:  x where the gate stub ends (left edge of the gate strap)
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
            dummy_tie $x $y $w $l $gy1 $ring [expr {$c == 0}]
            continue
        }
        place ${tag}_c${c}_$letter $gen $x $y \
            [list w $w l $l nf 1 guard 0 topc 1 botc 1]
        if {$firstg eq ""} {set firstg $x}
        set lastg $x
        finger_strips $x $y $so [expr {$c < $n / 2}] [dict get $nets $letter] $buses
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

# Two-row leaves (the bias and the copy support): PMOS fingers hang from
# p_edge, NMOS fingers from n_edge, and every terminal waits in the global
# list terminals as {x y net side} for its stub to the net's metal3 track.

# one finger, its source and drain jogged out to columns beside it and its
# gate taken to metal2 on the channel side
proc finger {name gen pol w l x row nets} {
    global p_edge n_edge terminals
    lassign $nets dnet gnet snet
    set so [expr {$l / 2.0 + 0.145}]
    lassign [gate_rows $pol $w] gy0 gy1
    if {$pol eq "p"} {
        set y [expr {$p_edge + $w / 2.0}]
        set side -1
    } else {
        set y [expr {$n_edge - $w / 2.0}]
        set side 1
    }
    place $name $gen $x $y [list w $w l $l nf 1 guard 0 topc 1 botc 1]
    foreach net [list $snet $dnet] dir {-1 1} {
        set xs [expr {$x + $dir * $so}]
        set xc [expr {$x + $dir * ($so + 0.6)}]
        rect m1 [expr {min($xs, $xc + $dir * 0.2)}] [expr {$y - 0.2}] [expr {max($xs, $xc + $dir * 0.2)}] [expr {$y + 0.2}]
        rect via1 [expr {$xc - 0.13}] [expr {$y - 0.13}] [expr {$xc + 0.13}] [expr {$y + 0.13}]
        lappend terminals [list $xc $y $net $side]
    }
    set g0 [expr {$y + $side * $gy0}]
    set g1 [expr {$y + $side * ($gy1 + 0.6)}]
    set vy [expr {$y + $side * ($gy1 + 0.3)}]
    rect m1 [expr {$x - 0.2}] [expr {min($g0, $g1)}] [expr {$x + 0.2}] [expr {max($g0, $g1)}]
    rect via1 [expr {$x - 0.13}] [expr {$vy - 0.13}] [expr {$x + 0.13}] [expr {$vy + 0.13}]
    lappend terminals [list $x $vy $gnet $side]
    # the unused contact of a short gate is too small alone
    if {$l < 1.0} {
        set f0 [expr {$y - $side * $gy0}]
        set f1 [expr {$y - $side * ($gy1 + 0.3)}]
        rect m1 [expr {$x - 0.2}] [expr {min($f0, $f1)}] [expr {$x + 0.2}] [expr {max($f0, $f1)}]
    }
    return [expr {$x + $so}]
}

# a row of fingers from x0, each entry {name gen w l nets}
proc row {pol x0 entries} {
    set x $x0
    set prev ""
    foreach entry $entries {
        lassign $entry name gen w l nets
        set so [expr {$l / 2.0 + 0.145}]
        if {$prev ne ""} {
            set x [expr {$x + $prev + $so + 2.0}]
        } else {
            set x [expr {$x + $so + 1.0}]
        }
        finger $name $gen $pol $w $l $x $pol $nets
        set prev $so
    }
    return [expr {$x + $prev + 1.0}]
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stubs to the tracks: the NMOS row's on metal2, the PMOS row's on metal4,
# so that the two rows' stubs never meet whatever their columns. Records in
# reach the rightmost stub of each net.
proc drop_stubs {} {
    global terminals track reach
    foreach t $terminals {
        lassign $t x y net side
        set ty $track($net)
        if {$side < 0} {
            rect m2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
            square via2 $x $y 0.14
            rect m3 [expr {$x - 0.22}] [expr {$y - 0.3}] [expr {$x + 0.22}] [expr {$y + 0.3}]
            square via3 $x $y 0.16
            rect m4 [expr {$x - 0.2}] [expr {$ty - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.25}]
            square via3 $x $ty 0.16
        } else {
            rect m2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$ty + 0.35}]
            square via2 $x $ty 0.14
        }
        if {![info exists reach($net)] || $x > $reach($net)} { set reach($net) $x }
    }
}

# a metal3 port at the right edge on its net's track
proc edge_pin {net index} {
    global track width
    pin $net m3 [expr {$width - 1.0}] [expr {$track($net) - 0.25}] $width [expr {$track($net) + 0.25}] $index
}

# The metal3 tracks of the channel between the rows, bottom up from y0, 0.5 um
# wide (1 um for the supplies) on a 0.5 um space. Returns the channel's top.
proc channel_tracks {tracks y0} {
    global track track_w
    set y $y0
    foreach net $tracks {
        set tw [expr {$net in {VSS VDD} ? 1.0 : 0.5}]
        set track($net) [expr {$y + $tw / 2.0}]
        set track_w($net) $tw
        set y [expr {$y + $tw + 0.5}]
    }
    return $y
}

# The two rings, each tied to its supply track at its left end.
proc two_row_rings {} {
    global x_rows pring_y0 pring_y1 nring_y0 nring_y1 row_end terminals
    set rx0 [expr {$x_rows - 1.5}]
    tap_ring n $rx0 $pring_y0 $row_end $pring_y1
    rect nwell [expr {$rx0 - 0.6}] [expr {$pring_y0 - 0.6}] [expr {$row_end + 0.6}] [expr {$pring_y1 + 0.6}]
    tap_ring p $rx0 $nring_y0 $row_end $nring_y1
    foreach yr [list $pring_y0 $nring_y1] net {VDD VSS} side {-1 1} {
        set xr [expr {$rx0 + 1.0}]
        rect m1 [expr {$xr - 0.2}] [expr {$yr - 0.2}] [expr {$xr + 0.2}] [expr {$yr + 0.2}]
        rect via1 [expr {$xr - 0.13}] [expr {$yr - 0.13}] [expr {$xr + 0.13}] [expr {$yr + 0.13}]
        lappend terminals [list $xr $yr $net $side]
    }
}

# Supply bars on metal4 at the top and bottom edges, and the straps down to
# them from the supply tracks at the right end.
proc supply_bars {} {
    global width height row_end track reach
    rect m4 0.0 [expr {$height - 2.5}] $width $height
    rect m4 0.0 0.0 $width 2.5
    set xs [expr {$row_end + 2.0}]
    rect m4 $xs [expr {$track(VDD) - 0.5}] [expr {$xs + 2.0}] $height
    via_fill via3 $xs [expr {$track(VDD) - 0.5}] [expr {$xs + 2.0}] [expr {$track(VDD) + 0.5}]
    rect m3 $reach(VDD) [expr {$track(VDD) - 0.5}] [expr {$xs + 2.0}] [expr {$track(VDD) + 0.5}]
    set xs [expr {$row_end + 5.0}]
    rect m4 $xs 0.0 [expr {$xs + 2.0}] [expr {$track(VSS) + 0.5}]
    rect m3 [expr {$reach(VSS)}] [expr {$track(VSS) - 0.5}] [expr {$xs + 2.0}] [expr {$track(VSS) + 0.5}]
    via_fill via3 $xs [expr {$track(VSS) - 0.5}] [expr {$xs + 2.0}] [expr {$track(VSS) + 0.5}]
}

# Bottom-edge ports: metal2 down from each net's track, metal3 at the edge.
# Returns each net's port rectangle.
proc bottom_ports {nets xs} {
    global track
    set pins {}
    foreach net $nets x $xs {
        set ty $track($net)
        rect m2 [expr {$x - 0.2}] 0.3 [expr {$x + 0.2}] [expr {$ty + 0.35}]
        rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
        rect via2 [expr {$x - 0.14}] 0.5 [expr {$x + 0.14}] 0.78
        rect m3 [expr {$x - 0.5}] 0.0 [expr {$x + 0.5}] 1.2
        dict set pins $net [list [expr {$x - 0.5}] 0.0 [expr {$x + 0.5}] 1.2]
    }
    return $pins
}
