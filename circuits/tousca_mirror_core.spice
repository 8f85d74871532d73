* TOUSCA mirror core: pass device, copy, cascode and NMOS mirror, drawn common-centroid
.subckt tousca_mirror_core VDD VSS GATE WE CASG CD VBC OUT

* pass device and copy
xmp_pass WE GATE VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 nf=8 ad=11.6 as=11.6 pd=82.9 ps=82.9
* 1024 um2 each for a 2% 3-sigma copy spread at 100 nA, W/L 4 keeps |VGS| under 1.2 V at 4.5 uA
xmp_copy CD GATE VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 nf=8 ad=11.6 as=11.6 pd=82.9 ps=82.9
xmp_cas min CASG CD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
* lvt, so CASG stays near 0.8 V at 4.5 uA

* low-voltage cascoded NMOS mirror
xmn_in a1 min VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=14.5 as=14.5 pd=103 ps=103
* W/L 20, moderate inversion at 4.5 uA, 320 um2 for matching
xmn_out a2 min VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=14.5 as=14.5 pd=103 ps=103
xmn_inc min VBC a1 VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=14.5 as=14.5 pd=103 ps=103
* wide cascodes leave OUT saturated down to 0.3 V
xmn_outc OUT VBC a2 VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=14.5 as=14.5 pd=103 ps=103

* layout dummies, every terminal on its rail: one finger at each end of each
* row, as drawn (8 beside MP_PASS/MP_COPY, 4 beside xmn_in/xmn_out, 4 beside
* the cascodes); each finger has its own diffusion, 0.29 um past the gate
xmp_dum VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
xmn_dum VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmn_dumc VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
.ends tousca_mirror_core
