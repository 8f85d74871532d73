# TOUSCA bias generator, placed from the kit's generated devices

# Origin at the lower left corner. PMOS in one row at the top, NMOS in one row
# at the bottom, each in its own ring. Every terminal drops on metal2 to its
# net's metal3 track in the channel between the rows. Units are um.

drc off
units microns
snap internal
load tousca_bias
source [file join [file dirname [info script]] paint.tcl]

# channel tracks, bottom up
set tracks {VSS ENB ss ns o1 o2 o3 o4 o5 o6 IB_CTRL IB_WE IB_BUF IB_CMP IB_MIR IB_DAC vc nlf nl sx pg su1 EN VDD}
set channel_top [channel_tracks $tracks 58.0]

# rows: P devices hang from a common bottom edge, N devices from a common top
set pring_y0 [expr {$channel_top + 0.8}]
set p_edge [expr {$pring_y0 + 1.6}]
set base 58.0
set nring_y1 [expr {$base - 0.8}]
set n_edge [expr {$nring_y1 - 1.6}]
set nring_y0 [expr {$n_edge - 52.0}]
set pring_y1 [expr {$p_edge + 4.0 + 1.6}]
set x_rows 28.0

# terminals waiting for their stubs: {x y net side}
set terminals {}

# PMOS row: the mirror pair ABBA with dummies, the start-up devices beside it
set pf sky130_fd_pr__pfet_01v8
set p_end [row p $x_rows [list \
    [list xp_dummy_1 $pf 2 4 {VDD VDD VDD}] \
    [list xp1_1 $pf 2 4 {nl pg VDD}] \
    [list xp2_1 $pf 2 4 {pg pg VDD}] \
    [list xp2_2 $pf 2 4 {pg pg VDD}] \
    [list xp1_2 $pf 2 4 {nl pg VDD}] \
    [list xp_dummy_2 $pf 2 4 {VDD VDD VDD}] \
    [list xsp1 $pf 0.42 20 {su1 ENB VDD}] \
    [list xsp2 $pf 0.42 20 {sx ENB su1}] \
    [list xp3 $pf 4 4 {vc pg VDD}] \
    [list xdp $pf 0.42 0.15 {pg EN VDD}] \
]]

# NMOS row: xn1 (A) in the middle of the eight xn2 fingers (B)
set nf sky130_fd_pr__nfet_01v8
set entries [list [list xn_dummy_1 $nf 20 2 {VSS VSS VSS}]]
set k 0
foreach letter {B B B B A B B B B} {
    if {$letter eq "A"} {
        lappend entries [list xn1 $nf 20 2 {nl nl VSS}]
    } else {
        incr k
        lappend entries [list xn2_$k $nf 20 2 {pg nl ns}]
    }
}
lappend entries [list xn_dummy_2 $nf 20 2 {VSS VSS VSS}]
lappend entries [list xsn $nf 20 2 {sx nl VSS}]
foreach k {1 2 3 4 5} {
    lappend entries [list xo$k $nf 20 2 [list o$k nlf VSS]]
}
lappend entries [list xo6 $nf 1.95 2 {o6 nlf VSS}]
foreach k {1 2 3 4 5 6} out {IB_CTRL IB_WE IB_BUF IB_CMP IB_MIR IB_DAC} {
    lappend entries [list xc$k $nf 10 1 [list $out vc o$k]]
}
lappend entries [list xnc $nf 1 8 {vc vc VSS}]
lappend entries [list xss1 $nf 0.42 1 {pg sx ss}]
lappend entries [list xss2 $nf 1 0.5 {ss EN VSS}]
lappend entries [list xdn1 $nf 0.42 0.15 {nl ENB VSS}]
lappend entries [list xdn2 $nf 0.42 0.15 {vc ENB VSS}]
set n_end [row n $x_rows $entries]

# The ring's far wall sits below the resistors, too far for latch-up, so a
# tap line runs under the NMOS row from the left wall.
tap_line p [expr {$x_rows - 1.5}] [expr {$n_edge - 21.0}] [expr {$n_end - 0.5}]

# resistor segments side by side after the NMOS row, in series as a
# meander: xr1 top to ns, bottoms of xr1 and xr2 joined, tops of xr2 and
# xr3 joined, bottom of xr3 to the ring
set yr [expr {$n_edge - 25.0}]
set xr [expr {$n_end + 2.0}]
foreach k {1 2 3} {
    place xr$k sky130_fd_pr__res_high_po_0p69 [expr {$xr + 2.5 * ($k - 1)}] $yr {w 0.69 l 46 guard 0}
}
set top [expr {$yr + 24.1}]
set bottom [expr {$yr - 24.1}]
rect m1 [expr {$xr - 0.295}] [expr {$bottom - 0.5}] [expr {$xr + 2.5 + 0.295}] [expr {$bottom + 0.5}]
rect m1 [expr {$xr + 2.5 - 0.295}] [expr {$top - 0.5}] [expr {$xr + 5.0 + 0.295}] [expr {$top + 0.5}]
rect m1 [expr {$xr + 5.0 - 0.2}] [expr {$nring_y0}] [expr {$xr + 5.0 + 0.2}] [expr {$bottom}]
rect via1 [expr {$xr - 0.13}] [expr {$top - 0.13}] [expr {$xr + 0.13}] [expr {$top + 0.13}]
lappend terminals [list $xr $top ns 1]

# the sinks' gate filter beside them, xf1 to xf8 in series as a meander from
# nl at the top of xf1 to nlf at the top of xf8, on the same 2.5 um pitch
set xf [expr {$xr + 7.5}]
for {set k 1} {$k <= 8} {incr k} {
    set x [expr {$xf + 2.5 * ($k - 1)}]
    place xf$k sky130_fd_pr__res_high_po_0p35 $x $yr {w 0.35 l 46 guard 0}
    if {$k < 8} {
        set yb [expr {$k % 2 ? $bottom : $top}]
        rect m1 [expr {$x - 0.295}] [expr {$yb - 0.5}] [expr {$x + 2.5 + 0.295}] [expr {$yb + 0.5}]
    }
}
set xl [expr {$xf + 17.5}]
foreach x [list $xf $xl] {
    rect m1 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] [expr {$top + 0.5}]
    rect via1 [expr {$x - 0.13}] [expr {$top - 0.13}] [expr {$x + 0.13}] [expr {$top + 0.13}]
}
lappend terminals [list $xf $top nl 1] [list $xl $top nlf 1]
set n_end [expr {$xl + 3.5}]
set row_end [expr {max($p_end, $n_end) + 2.0}]
set width [expr {$row_end + 12.0}]
set height [expr {$pring_y1 + 4.0}]

# rings, each tied to its track at its left end
two_row_rings

# stubs from every terminal to its track
drop_stubs

# metal3 tracks; the right-edge ports run out to the edge
set x_track 17.0
foreach net $tracks {
    set x1 [expr {$reach($net) + 0.5}]
    if {$net in {EN ENB}} { set x1 $width }
    set x0 [expr {$net in {IB_CTRL IB_WE IB_MIR} ? 0.0 : $x_track}]
    rect m3 $x0 [expr {$track($net) - $track_w($net) / 2.0}] $x1 [expr {$track($net) + $track_w($net) / 2.0}]
}

# supply bars and the straps from the supply tracks
supply_bars

# bottom ports
set pins [bottom_ports {IB_BUF IB_CMP IB_DAC} {19.5 21.5 23.5}]

# ports
# in the order of the .subckt line: VDD VSS EN ENB IB_CTRL IB_WE IB_BUF IB_CMP IB_MIR IB_DAC
pin VDD m4 0.0 [expr {$height - 2.5}] $width $height 1
pin VSS m4 0.0 0.0 $width 2.5 2
edge_pin EN 3
edge_pin ENB 4
foreach net {IB_CTRL IB_WE IB_MIR} index {5 6 9} {
    pin $net m3 0.0 [expr {$track($net) - 0.25}] 1.0 [expr {$track($net) + 0.25}] $index
}
foreach net {IB_BUF IB_CMP IB_DAC} index {7 8 10} {
    pin $net m3 {*}[dict get $pins $net] $index
}

select top cell
file mkdir build/layout
gds write build/layout/tousca_bias.gds
puts "size $width x $height"
quit -noprompt
