* TOUSCA offset trim: offset-binary current DAC and pedestal cancel at OUT
.subckt tousca_trim_dac VDD VSS EN ENB IB PBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT

* pedestal cancel, a copy of the keep-alive sink's reference branch
xmp_ped OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=16 ad=1.86 as=1.86 pd=13.4 ps=13.4
* 0.8 of the 0.5 uA reference leg in the mirror block, like I_K

* reference leg, 32 units as a diode on the 80 nA from the bias
xmp_ref0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit 2 x 20 um, 40 um2 for 1.6% at 2.5 nA (2.1% at ss_cold), which puts
* the major carry, 63 units, at 0.16 LSB sigma; weak inversion at every corner
xmp_ref1 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref2 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref3 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref4 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref5 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref6 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref7 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref8 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref9 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref10 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref11 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref12 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref13 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref14 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref15 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref16 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref17 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref18 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref19 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref20 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref21 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref22 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref23 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref24 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref25 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref26 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref27 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref28 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref29 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref30 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref31 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* binary sources, one unit each, 2^k units for bit k
xmp_b5_0 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_1 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_2 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_3 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_4 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_5 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_6 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_7 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_8 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_9 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_10 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_11 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_12 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_13 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_14 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_15 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_16 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_17 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_18 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_19 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_20 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_21 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_22 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_23 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_24 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_25 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_26 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_27 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_28 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_29 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_30 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b5_31 s5 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b4_0 s4 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b4_1 s4 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b4_2 s4 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b4_3 s4 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b4_4 s4 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b4_5 s4 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b4_6 s4 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b4_7 s4 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b4_8 s4 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b4_9 s4 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b4_10 s4 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b4_11 s4 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b4_12 s4 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b4_13 s4 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b4_14 s4 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b4_15 s4 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b3_0 s3 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b3_1 s3 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b3_2 s3 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b3_3 s3 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b3_4 s3 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b3_5 s3 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b3_6 s3 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b3_7 s3 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b2_0 s2 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b2_1 s2 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b2_2 s2 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b2_3 s2 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b1_0 s1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b1_1 s1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b0_0 s0 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed sink, equal to bit 5, so code 32 is zero
xmp_feed0 n1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four units, 10 nA, into the NMOS diode
xmp_feed1 n1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_feed2 n1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_feed3 n1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_diode n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.4% at 10 nA, about 1.7% (1.3 nA) for the whole sink with its feed
xmn_sink0 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_sink1 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_sink2 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_sink3 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_sink4 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_sink5 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_sink6 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_sink7 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering, to OUT when the bit is set and to ground when clear
* A PMOS to ground leaves s near |VTP| while off, so switching on takes about a
* third of the charge from OUT that a full swing from ground would.
xsw_on5 s5 tb5 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw_off5 s5 TRIM5 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw_on4 s4 tb4 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw_off4 s4 TRIM4 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw_on3 s3 tb3 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw_off3 s3 TRIM3 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw_on2 s2 tb2 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw_off2 s2 TRIM2 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw_on1 s1 tb1 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw_off1 s1 TRIM1 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw_on0 s0 tb0 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw_off0 s0 TRIM0 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* code inverters
xinp5 tb5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinn5 tb5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinp4 tb4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinn4 tb4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinp3 tb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinn3 tb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinp2 tb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinn2 tb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinp1 tb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinn1 tb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinp0 tb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinn0 tb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down
xpd_ib IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_n1 n1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* layout dummies, every terminal on its rail: the ring of 44 around the PMOS
* array and one at each end of the NMOS sink row, each with its own diffusion
xmp_dum VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=20 nf=44 ad=25.52 as=25.52 pd=201.52 ps=201.52
xmn_dum VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends tousca_trim_dac
