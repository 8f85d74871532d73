* TOUSCA bias generator
.subckt tousca_bias VDD VSS EN ENB IB_CTRL IB_WE IB_BUF IB_CMP IB_MIR IB_DAC

* beta multiplier, weak inversion: I = n*Ut*ln(8)/R, about 1 uA at tt
* 1:1 PMOS mirror, L=4 for output resistance, ABBA fingers of w = 2
xp1_1 nl pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2_1 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2_2 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1_2 nl pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_dummy_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_dummy_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IC about 0.2 at 1 uA, so the ln(8) law holds; nine equal fingers of
* w = 20, xn1 in the middle of xn2's eight
xn1 nl nl VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_1 pg nl ns VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_2 pg nl ns VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_3 pg nl ns VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_4 pg nl ns VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_5 pg nl ns VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_6 pg nl ns VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_7 pg nl ns VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2_8 pg nl ns VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn_dummy_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn_dummy_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr1 ns r1 VSS sky130_fd_pr__res_high_po w=0.69 l=46
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.69 l=46
xr3 r2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=46
* about 65 kOhm with heads

* start-up, off once nl rises
xsp1 su1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp2 sx ENB su1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* two long devices keep the idle pull-up near 0.1 uA
xsn sx nl VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xss1 pg sx ss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xss2 ss EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate for the outputs
xp3 vc pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc vc vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L 1/8 puts vc about 0.25 V above the output gates

* The output sinks' gates take nl through a 374 kOhm filter, eight
* res_high_po segments of w = 0.35, l = 46 (46.7 kOhm each at tt), against
* the sinks' own gate capacitance of about 1.1 pF: a pole near 400 kHz. The
* diode node nl carries the supply through the drain capacitance of xn2
* (pg follows VDD), and above 300 kHz the sinks then carried it into the
* buffer's and the control amplifier's tails. No DC current flows in the
* filter, so it moves no bias current.
xf1 nl f1 VSS sky130_fd_pr__res_high_po w=0.35 l=46
xf2 f1 f2 VSS sky130_fd_pr__res_high_po w=0.35 l=46
xf3 f2 f3 VSS sky130_fd_pr__res_high_po w=0.35 l=46
xf4 f3 f4 VSS sky130_fd_pr__res_high_po w=0.35 l=46
xf5 f4 f5 VSS sky130_fd_pr__res_high_po w=0.35 l=46
xf6 f5 f6 VSS sky130_fd_pr__res_high_po w=0.35 l=46
xf7 f6 f7 VSS sky130_fd_pr__res_high_po w=0.35 l=46
xf8 f7 nlf VSS sky130_fd_pr__res_high_po w=0.35 l=46

* output sinks, 1 uA each, cascoded
xo1 o1 nlf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc1 IB_CTRL vc o1 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xo2 o2 nlf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc2 IB_WE vc o2 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xo3 o3 nlf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc3 IB_BUF vc o3 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xo4 o4 nlf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc4 IB_CMP vc o4 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xo5 o5 nlf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc5 IB_MIR vc o5 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xo6 o6 nlf VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=2 ad=0.566 as=0.566 pd=4.48 ps=4.48
* 80 nA, the trim DAC's reference leg itself. The width was set by simulation,
* because one narrow finger carries less per square than xn1's wide finger.
xc6 IB_DAC vc o6 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-down
xdp pg EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn1 nl ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn2 vc ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tousca_bias
