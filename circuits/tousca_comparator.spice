* TOUSCA comparator: NMOS preamplifier, StrongARM latch, SR latch
.subckt tousca_comparator VDD VSS EN ENB CMP_EN CLK IB INP INN CMP

* bias
xmp_ib IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_nb nb IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_nb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier, gain about 8
xmn_tail tail nb ts VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 uA
xmn_ten ts CMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_inp pm INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
* 16 um2, 0.84 mV sigma
xmn_inn pp INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xrm1 VDD rm1 VSS sky130_fd_pr__res_high_po w=0.69 l=175
* 330 kOhm a side in four pieces: 1 uA gives 0.33 V of drop and gm R near 8
xrm2 rm1 rm2 VSS sky130_fd_pr__res_high_po w=0.69 l=175
xrm3 rm2 rm3 VSS sky130_fd_pr__res_high_po w=0.69 l=175
xrm4 rm3 pm VSS sky130_fd_pr__res_high_po w=0.69 l=175
xrp1 VDD rp1 VSS sky130_fd_pr__res_high_po w=0.69 l=175
xrp2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=0.69 l=175
xrp3 rp2 rp3 VSS sky130_fd_pr__res_high_po w=0.69 l=175
xrp4 rp3 pp VSS sky130_fd_pr__res_high_po w=0.69 l=175
xchm pm VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 1 pF a side swallows the latch kickback, which flipped decisions without it
xchp pp VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* strobe, CLK gated by CMP_EN
xmp_g1 clkn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_g2 clkn CMP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_g1 clkn CLK g1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_g2 g1 CMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Long strobe driver: a sharp strobe edge (a kit buffer's, under 0.1 ns)
* decided inputs under about 3 mV the wrong way, so the edge is slowed here
* and no longer follows CLK's.
xmp_g3 strobe clkn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_g3 strobe clkn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* StrongARM, resets while the strobe is low
xmn_sat sat strobe VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* A few microamps of tail, long latch devices and the caps below stretch the
* decision to about 100 ns. It is far inside the half period, and the transient
* solver then follows the regeneration instead of stepping over it.
xmn_sa1 x1 pm sat VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide, so the latch pair is not degenerated, 2.4 mV sigma divided by the preamplifier gain
xmn_sa2 x2 pp sat VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_sx1 o1 o2 x1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_sx2 o2 o1 x2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_sx1 o1 o2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_sx2 o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_r1 o1 strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_r2 o2 strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_r3 x1 strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_r4 x2 strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcx1 x1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcx2 x2 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xco1 o1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xco2 o2 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* output inverters, skewed low so the common dip of both outputs sets nothing
xmp_i1 o1b o1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_i1 o1b o1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_i2 o2b o2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_i2 o2b o2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NOR latch holds the decision through reset
* The CMP side is a three-input NOR with the inverted CMP_EN. Without it the
* latch has no defined state out of reset, and from an operating point it sat
* balanced with both halves conducting about 9 uA each.
xmp_q0 q0 clear VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp_q1 q1 o1b q0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp_q2 CMP cmpb q1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_q0 CMP clear VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_q1 CMP o1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_q2 CMP cmpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_qb1 qb1 o2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp_qb2 cmpb CMP qb1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_qb1 cmpb o2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_qb2 cmpb CMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch clear while CMP_EN is low
xmp_clear clear CMP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_clear clear CMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down
xpd_ib IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_nb nb ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tousca_comparator
