* TOUSCA offset trim: offset-binary current DAC and pedestal cancel at OUT
.subckt tousca_trim_dac VDD VSS EN ENB IB PBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT

* pedestal cancel, a copy of the keep-alive sink's reference branch
xmp_ped OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=16 ad=1.86 as=1.86 pd=13.4 ps=13.4
* 0.8 of the 0.5 uA reference leg in the mirror block, like I_K

* 80 nA reference
xmp_ib IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_n n1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_n n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ref pr n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
* W/L 0.04, a twelfth of n1, 16 um2 for a 2% match with the sink
xmp_ref pr pr VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=10 nf=32 ad=2.07 as=2.07 pd=24.1 ps=24.1
* 32 unit fingers, the same as bit 5

* fixed sink, equal to bit 5, so code 32 is zero
xmn_sink OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=20 ad=0.232 as=0.232 pd=2.18 ps=2.18

* binary sources, unit 0.42/10 at 2.5 nA
xmp_b5 s5 pr VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=10 nf=32 ad=2.07 as=2.07 pd=24.1 ps=24.1
xmp_b4 s4 pr VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=10 nf=16 ad=1.1 as=1.1 pd=12.8 ps=12.8
xmp_b3 s3 pr VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=10 nf=8 ad=0.609 as=0.609 pd=7.1 ps=7.1
xmp_b2 s2 pr VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=10 nf=4 ad=0.365 as=0.365 pd=4.26 ps=4.26
xmp_b1 s1 pr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=10 nf=2 ad=0.244 as=0.244 pd=2.84 ps=2.84
xmp_b0 s0 pr VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

* steering, to OUT when the bit is set and to ground when clear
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
xpd_pr pr EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_n1 n1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tousca_trim_dac
