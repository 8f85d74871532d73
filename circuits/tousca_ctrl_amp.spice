* tousca_ctrl_amp: counter-electrode control amplifier

.subckt tousca_ctrl_amp VDD VSS EN ENB IB VREF_RE RE CE

* bias mirror, one row of w=8 l=2 fingers on the IB gate line
* Each finger is its own instance, as drawn. A finger carries 0.5 uA at tt, and L 2 gives the copies their ro.
xmpb_1 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA reference diode
xmpb_2 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt_1 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA tail
xmpt_2 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt_3 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt_4 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt_5 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt_6 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt_7 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt_8 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpc cascode IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 uA cascode bias
xmpl_1 CE IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3 uA output load, CE sources only while a double layer discharges
xmpl_2 CE IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpl_3 CE IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpl_4 CE IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpl_5 CE IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpl_6 CE IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb_dummy_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb_dummy_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb cascode cascode VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ strong inversion, ~1.0 V keeps the stacked mirror saturated

* input pair, rows ABBAABBA over BAABBAAB, A = xmp1 (RE), B = xmp2 (VREF_RE)
* The pair bulk goes to VDD, which lifts the tail by about 0.1 V and keeps the pair saturated under the cascodes.
xmp1_1 drain1 RE tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8 of 12/6, 576 um2 a side, 0.45 mV sigma; gm 32 uS at 2 uA
xmp1_2 drain1 RE tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp1_3 drain1 RE tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp1_4 drain1 RE tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp1_5 drain1 RE tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp1_6 drain1 RE tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp1_7 drain1 RE tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp1_8 drain1 RE tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp2_1 drain2 VREF_RE tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xmp1
xmp2_2 drain2 VREF_RE tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp2_3 drain2 VREF_RE tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp2_4 drain2 VREF_RE tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp2_5 drain2 VREF_RE tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp2_6 drain2 VREF_RE tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp2_7 drain2 VREF_RE tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp2_8 drain2 VREF_RE tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp_dummy_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp_dummy_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp_dummy_3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp_dummy_4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* pmos cascodes
* Gates sit at VSS and each bulk is tied to its source, so VSG (~1.04 V) alone sets the pair drains. Each has its own well.
xmp3 mirror VSS drain1 drain1 sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ wide for weak inversion, keeps the pair 88 mV clear of triode at ff_hot
xmp4 first VSS drain2 drain2 sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ matches xmp3

* nmos cascoded mirror
xmn3 mirror cascode source3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion cascode
xmn4 first cascode source4 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmn3
xmn_dummy_c1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_dummy_c2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Each mirror side is two w=16 l=20 devices in series, drawn as two w=8 fingers each.
* Referred to the input, the mirror's flicker noise falls with its length, and the models stop at L=20.
* Rows read A T B S over B S A T, so xmn1 and xmn2 share a centroid, as do xmn1s and xmn2s.
xmn1_1 source3 mirror stack1 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong inversion, low gm against the pair
xmn1_2 source3 mirror stack1 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1s_1 stack1 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1s_2 stack1 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2_1 source4 mirror stack2 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmn1
xmn2_2 source4 mirror stack2 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2s_1 stack2 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2s_2 stack2 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_dummy_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_dummy_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_dummy_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_dummy_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output stage
xmn6 CE first VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small, so the first node stays light; at open WE it runs on the 3 uA load alone

* compensation
* The zero resistor is about 117k in five l=50 segments. With xmn6 at only 3 uA at open WE,
* its zero near 0.7 MHz holds the phase at the 2 to 3 MHz crossover into the cell.
xrz1 first rz1 VSS sky130_fd_pr__res_high_po w=0.69 l=50
xrz2 rz1 rz2 VSS sky130_fd_pr__res_high_po w=0.69 l=50
xrz3 rz2 rz3 VSS sky130_fd_pr__res_high_po w=0.69 l=50
xrz4 rz3 rz4 VSS sky130_fd_pr__res_high_po w=0.69 l=50
xrz5 rz4 miller VSS sky130_fd_pr__res_high_po w=0.69 l=50
xcc_1 miller CE sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 $ 2.2 pF as two units, the kit's largest is 30 x 30
xcc_2 miller CE sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3

* power-down
xmpd IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, no DC current
xmnd first ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmnm mirror ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmnc cascode ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

.ends
