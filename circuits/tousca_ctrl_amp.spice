* tousca_ctrl_amp: counter-electrode control amplifier

.subckt tousca_ctrl_amp VDD VSS EN ENB IB VREF_RE RE CE

* bias mirror
xmpb IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 1 uA reference, L 2 for copy ro
xmpt tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 nf=16 ad=10.44 as=10.44 pd=77.22 ps=77.22 $ 4 uA tail
xmpc cascode IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 0.5 uA cascode bias
xmpl CE IB VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=2 nf=32 ad=19.72 as=19.72 pd=145.86 ps=145.86 $ 8 uA output load
xmnb cascode cascode VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ strong inversion, ~1.0 V keeps the stacked mirror saturated

* input pair
* The pair bulk goes to VDD, which lifts the tail by about 0.1 V and keeps the pair saturated under the cascodes.
xmp1 drain1 RE tail VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=6 nf=8 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ 576 um2, 0.45 mV sigma; gm 32 uS at 2 uA
xmp2 drain2 VREF_RE tail VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=6 nf=8 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ matches xmp1

* pmos cascodes
* Gates sit at VSS and each bulk is tied to its source, so VSG (~1.04 V) alone sets the pair drains.
xmp3 mirror VSS drain1 drain1 sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ wide for weak inversion, keeps the pair 88 mV clear of triode at ff_hot
xmp4 first VSS drain2 drain2 sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ matches xmp3

* nmos cascoded mirror
xmn3 mirror cascode source3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion cascode
xmn4 first cascode source4 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmn3
* Each mirror side is two L=20 devices in series. Referred to the input, the
* mirror's flicker noise falls with its length, and the models stop at L=20.
xmn1 source3 mirror stack1 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ strong inversion, low gm against the pair
xmn1s stack1 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmn2 source4 mirror stack2 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ matches xmn1
xmn2s stack2 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74

* output stage
xmn6 CE first VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ 245 uS at 12 uA; sinks ~1 mA at CE 0.2 V

* compensation
xrz first miller VSS sky130_fd_pr__res_high_po w=0.69 l=60 $ about 30k, its zero near 3 MHz lifts the phase at crossover into the cell
xcc miller CE sky130_fd_pr__cap_mim_m3_1 w=33 l=33 $ 2.2 pF

* power-down
xmpd IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, no DC current
xmnd first ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xmnm mirror ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xmnc cascode ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch

.ends
