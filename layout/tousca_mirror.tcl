# TOUSCA copy support, placed from the kit's generated devices

# Origin at the lower left corner. PMOS in one row at the top, NMOS in one row
# at the bottom, each in its own ring. Every terminal drops on metal2 to its
# net's metal3 track in the channel between the rows. Units are um.

drc off
units microns
snap internal
load tousca_mirror
source [file join [file dirname [info script]] paint.tcl]

# channel tracks, bottom up
set tracks {VSS ENB FAST CD WE kb tail CASG_OUT fx f2 f1 nk VBC vcp nb EN IB VDD}
set channel_top [channel_tracks $tracks 15.0]

# rows: P devices hang from a common bottom edge, N devices from a common top
set pring_y0 [expr {$channel_top + 0.8}]
set p_edge [expr {$pring_y0 + 1.6}]
set n_edge 18.0
set nring_y1 [expr {15.0 - 0.8}]
set n_edge [expr {$nring_y1 - 1.6}]
set nring_y0 [expr {$n_edge - 12.8 - 1.6}]
set pring_y1 [expr {$p_edge + 16.0 + 1.6}]
set x_rows 40.0

# terminals waiting for their stubs: {x y net side}
set terminals {}

# PMOS row
set pf sky130_fd_pr__pfet_01v8
set pl sky130_fd_pr__pfet_01v8_lvt
set p_end [row p $x_rows [list \
    [list xmp_ib $pf 16 16 {IB IB VDD}] \
    [list xmp_k $pf 8 16 {nk IB VDD}] \
    [list xmp_nb $pf 4 4 {nb IB VDD}] \
    [list xmp_vbc $pf 4 4 {VBC IB VDD}] \
    [list xmp_f_dummy_1 $pf 2 4 {VDD VDD VDD}] \
    [list xmp_f1_1 $pf 2 4 {f1 IB VDD}] \
    [list xmp_f2_1 $pf 2 4 {f2 IB VDD}] \
    [list xmp_f2_2 $pf 2 4 {f2 IB VDD}] \
    [list xmp_f1_2 $pf 2 4 {f1 IB VDD}] \
    [list xmp_f_dummy_2 $pf 2 4 {VDD VDD VDD}] \
    [list xmp_c_dummy_1 $pl 2 1 {VDD VDD VDD}] \
    [list xmp_c1 $pl 2 1 {fx vcp f1}] \
    [list xmp_c2 $pl 2 1 {CASG_OUT vcp f2}] \
    [list xmp_c_dummy_2 $pl 2 1 {VDD VDD VDD}] \
    [list xmp_vcp $pf 2 2 {vcp vcp VDD}] \
    [list xpd_ib $pf 0.42 0.15 {IB EN VDD}] \
    [list xpd_vcp $pf 0.42 0.15 {vcp EN VDD}] \
    [list xpd_casg $pf 0.42 0.15 {CASG_OUT EN VDD}] \
]]

# NMOS row
set nf sky130_fd_pr__nfet_01v8
set n_end [row n $x_rows [list \
    [list xmn_k_dummy_1 $nf 4 16 {VSS VSS VSS}] \
    [list xmn_ik $nf 3.2 16 {WE nk VSS}] \
    [list xmn_k $nf 4 16 {nk nk VSS}] \
    [list xmn_boost $nf 12.8 16 {kb nk VSS}] \
    [list xmn_k_dummy_2 $nf 4 16 {VSS VSS VSS}] \
    [list xmn_fast $nf 1 0.15 {WE FAST kb}] \
    [list xmn_a_dummy_1 $nf 2 1 {VSS VSS VSS}] \
    [list xmn_a1_1 $nf 2 1 {f1 WE tail}] \
    [list xmn_a2_1 $nf 2 1 {f2 CD tail}] \
    [list xmn_a2_2 $nf 2 1 {f2 CD tail}] \
    [list xmn_a1_2 $nf 2 1 {f1 WE tail}] \
    [list xmn_a_dummy_2 $nf 2 1 {VSS VSS VSS}] \
    [list xmn_tail $nf 2 4 {tail nb VSS}] \
    [list xmn_m_dummy_1 $nf 1 4 {VSS VSS VSS}] \
    [list xmn_m1_1 $nf 1 4 {fx fx VSS}] \
    [list xmn_m2_1 $nf 1 4 {CASG_OUT fx VSS}] \
    [list xmn_m2_2 $nf 1 4 {CASG_OUT fx VSS}] \
    [list xmn_m1_2 $nf 1 4 {fx fx VSS}] \
    [list xmn_m_dummy_2 $nf 1 4 {VSS VSS VSS}] \
    [list xmn_nb $nf 2 4 {nb nb VSS}] \
    [list xmn_vcp $nf 1 4 {vcp nb VSS}] \
    [list xmn_vbc $nf 1 4 {VBC VBC VSS}] \
    [list xpd_nb $nf 0.42 0.15 {nb ENB VSS}] \
    [list xpd_nk $nf 0.42 0.15 {nk ENB VSS}] \
    [list xpd_vbc $nf 0.42 0.15 {VBC ENB VSS}] \
]]

set row_end [expr {max($p_end, $n_end) + 2.0}]
set width [expr {$row_end + 12.0}]
set height [expr {$pring_y1 + 4.0}]

# rings, each tied to its track at its left end
two_row_rings

# stubs from every terminal to its track
drop_stubs

# metal3 tracks; the right-edge ports run out to the edge
set x_track 27.0
foreach net $tracks {
    set x1 [expr {$reach($net) + 0.5}]
    if {$net in {IB EN ENB FAST}} { set x1 $width }
    set x0 [expr {$net eq "VSS" ? 20.0 : $x_track}]
    rect m3 $x0 [expr {$track($net) - $track_w($net) / 2.0}] $x1 [expr {$track($net) + $track_w($net) / 2.0}]
}

# supply bars and the straps from the supply tracks
supply_bars

# compensation capacitor at the left: bottom plate on the VSS track, top
# plate over to the CASG_OUT track
place xcc sky130_fd_pr__cap_mim_m3_1 13.5 27.0 {w 22 l 22}
# The generator keeps metal4 for the bottom plate at its east side, so the
# top plate leaves over the capacitor's top edge.
rect m4 13.0 27.0 14.0 41.0
rect m4 13.0 40.0 28.6 41.0
rect m4 27.6 [expr {$track(CASG_OUT) - 0.3}] 28.6 41.0
rect m3 27.0 [expr {$track(CASG_OUT) - 0.25}] 28.6 [expr {$track(CASG_OUT) + 0.25}]
rect via3 27.4 [expr {$track(CASG_OUT) - 0.2}] 28.2 [expr {$track(CASG_OUT) + 0.2}]

# bottom ports
set pins [bottom_ports {WE CD VBC CASG_OUT} {29.5 31.5 33.5 35.5}]

# ports
# in the order of the .subckt line: VDD VSS EN ENB FAST IB WE CD VBC CASG_OUT
pin VDD m4 0.0 [expr {$height - 2.5}] $width $height 1
pin VSS m4 0.0 0.0 $width 2.5 2
edge_pin EN 3
edge_pin ENB 4
edge_pin FAST 5
edge_pin IB 6
foreach net {WE CD VBC CASG_OUT} index {7 8 9 10} {
    pin $net m3 {*}[dict get $pins $net] $index
}

select top cell
file mkdir build/layout
gds write build/layout/tousca_mirror.gds
puts "size $width x $height"
quit -noprompt
