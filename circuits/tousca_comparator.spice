* TOUSCA comparator: NMOS preamplifier, StrongARM latch, SR latch
.subckt tousca_comparator VDD VSS EN ENB CMP_EN CLK IB INP INN CMP

* bias, cut off with the preamplifier while CMP_EN is low
* The switch feeds both PMOS sources, so the IB diode and the nb leg stop
* together and the sink in tousca_bias pulls IB to ground.
xmp_bs vs clear VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ib IB IB vs VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_nb nb IB vs VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_nb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_nboff nb clear VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* preamplifier, gain about 8
xmn_tail tail nb ts VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 uA
xmn_ten ts CMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair ABBA in one row, 64 um2 a side: 16 um2 gave 1.9 mV sigma
xmn_inp1 pm INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_inn1 pp INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_inn2 pp INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_inp2 pm INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_pd1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_pd2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* loads, 16 pieces a side in one ABBA row, a dummy at each end
* 330 kOhm a side: 1 uA gives 0.33 V of drop and gm R near 8
xrm1 VDD rm1 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrm2 rm1 rm2 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrm3 rm2 rm3 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrm4 rm3 rm4 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrm5 rm4 rm5 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrm6 rm5 rm6 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrm7 rm6 rm7 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrm8 rm7 rm8 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrm9 rm8 rm9 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrm10 rm9 rm10 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrm11 rm10 rm11 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrm12 rm11 rm12 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrm13 rm12 rm13 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrm14 rm13 rm14 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrm15 rm14 rm15 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrm16 rm15 pm VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrp1 VDD rp1 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrp2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrp3 rp2 rp3 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrp4 rp3 rp4 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrp5 rp4 rp5 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrp6 rp5 rp6 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrp7 rp6 rp7 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrp8 rp7 rp8 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrp9 rp8 rp9 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrp10 rp9 rp10 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrp11 rp10 rp11 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrp12 rp11 rp12 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrp13 rp12 rp13 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrp14 rp13 rp14 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrp15 rp14 rp15 VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrp16 rp15 pp VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrd1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
xrd2 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=43.75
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
