* TOUSCA copy support: regulated cascode amplifier, keep-alive sink and their bias
.subckt tousca_mirror VDD VSS EN ENB FAST IB WE CD VBC CASG_OUT

* bias
xmp_ib IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 256 um2, the reference for I_K and the pedestal cancel in the DAC
xmp_nb nb IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_nb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_vbc VBC IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_vbc VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 uA at W/L 0.25 puts VBC, the core's cascode gate, about 0.2 V above its gate-source voltage
xmn_vcp vcp nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5 uA
xmp_vcp vcp vcp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vcp about 0.7 V at tt, leaves 0.4 V on the fold sources

* keep-alive sink at WE, one row at l = 16 with its reference leg
xmp_k nk IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.5 uA, 128 um2 to match the pedestal cancel
xmn_k nk nk VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_ik WE nk VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
* 0.4 uA at tt, 0.27 uA at ss_cold
xmn_boost kb nk VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=16 ad=3.71 as=3.71 pd=26.18 ps=26.18
* 1.6 uA more while FAST is high
xmn_fast WE FAST kb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_k_dummy_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_k_dummy_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode amplifier, folded, NMOS pair at 1.3 V
xmn_tail tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair as ABBA fingers of w = 2
xmn_a1_1 f1 WE tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_a2_1 f2 CD tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_a2_2 f2 CD tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_a1_2 f1 WE tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* offset here moves the copy only through its output resistance
xmn_a_dummy_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_a_dummy_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fold sources as ABBA fingers of w = 2
xmp_f1_1 f1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_f2_1 f2 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_f2_2 f2 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_f1_2 f1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_f_dummy_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_f_dummy_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_c1 fx vcp f1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_c2 CASG_OUT vcp f2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_c_dummy_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_c_dummy_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror load as ABBA fingers of w = 1
xmn_m1_1 fx fx VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_m2_1 CASG_OUT fx VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_m2_2 CASG_OUT fx VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_m1_2 fx fx VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_m_dummy_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_m_dummy_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcc CASG_OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 1 pF dominant pole, well below the copy-drain pole at 100 nA

* power-down
xpd_ib IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_vcp vcp EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_casg CASG_OUT EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_nb nb ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_nk nk ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_vbc VBC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tousca_mirror
