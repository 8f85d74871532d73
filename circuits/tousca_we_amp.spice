* tousca_we_amp: folded-cascode WE amplifier, compensated by the gate capacitance of MP_PASS and MP_COPY

.subckt tousca_we_amp VDD VSS EN ENB FAST FASTB IB VREF_WE WE GATE

* bias
xbias_p IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ IB diode, four 0.25 uA unit fingers of 4/4
xbias_src bias_n IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, so the tail tracks the fold sources at every corner
xbias_n bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.25 uA in strong inversion, so VGS also biases the NMOS cascodes
xcasc_sink casc_p bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 0.12 uA, L=20 is the longest PDK bin
xcasc_bias casc_p casc_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ strong inversion, puts the fold nodes about 0.27 V below VDD

* input pair
xin_we fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=256 l=4 nf=32 ad=39.44 as=39.44 pd=281.86 ps=281.86 $ weak inversion, 1024 um2 for flicker noise and offset
xin_ref fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=256 l=4 nf=32 ad=39.44 as=39.44 pd=281.86 ps=281.86 $ matches xin_we
xtail tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=28.5 l=10 nf=57 ad=4.28 as=4.28 pd=46.61 ps=46.61 $ 57 units, 14.25 uA, the pair's gm sets the open-WE crossover against the cell's 16 kHz zero

* folding sources and cascodes
xfold_we fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=136 l=4 nf=34 ad=20.88 as=20.88 pd=154.44 ps=154.44 $ 34 units, 8.5 uA, leaves the cascodes 1.4 uA at tt
xfold_ref fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=136 l=4 nf=34 ad=20.88 as=20.88 pd=154.44 ps=154.44 $ matches xfold_we
xcasc_we mirror casc_p fold_we VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, small VDSsat for GATE swing up
xcasc_ref GATE casc_p fold_ref VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xcasc_we

* cascoded mirror load
xncasc_we mirror bias_n low_we VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, holds xload about 0.17 V above VSS for GATE swing down
xncasc_out GATE bias_n low_out VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xncasc_we
xload_we low_we mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low gm against the pair, small gate keeps the mirror pole above 20 MHz
xload_out low_out mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xload_we

* output clamp while FAST is high
xreplica_1 replica_1 replica VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four MP_PASS fingers in series, so MP_PASS carries 32 times this
xreplica_2 replica_2 replica replica_1 VDD sky130_fd_pr__pfet_01v8 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreplica_3 replica_3 replica replica_2 VDD sky130_fd_pr__pfet_01v8 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreplica_4 replica replica replica_3 VDD sky130_fd_pr__pfet_01v8 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreplica_on replica FAST replica_sink VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, about 2 uA while FAST is high
xreplica_sink replica_sink bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=10 nf=5 ad=0.51 as=0.51 pd=5.53 ps=5.53 $ 5 units, 1.25 uA, xshift takes 1 uA and leaves 0.25 uA that follows the bias
xreplica_flat replica_sink flat_n VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ matches xflat_n, 0.77 uA, so MP_PASS holds 26 to 28 uA at tt
xshift_src shift_feed IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ four units, 1 uA
xshift_on clamp_bias FASTB shift_feed VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 1 uA while FAST is high
xshift clamp_bias clamp_bias replica VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level shift, 1 uA at the density of xclamp
xclamp VDD clamp_bias GATE VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ 12 times xshift, above the 8.5 uA pull-down of the amplifier

* clamp current, VGS over R
* The replica runs mostly on VGS over R, which stays within 2% over tt, ss_cold
* and ff_hot. The bias alone falls to 0.6 of typical at ss_cold, where MP_PASS
* must still charge WE within FAST. The 0.25 uA left from the bias offsets part
* of the resistor spread at the crossings.
xflat_src flat_feed IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 0.25 uA
xflat_on flat_drive FASTB flat_feed VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 0.25 uA while FAST is high
xflat_sense flat_drive flat_top VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ weak inversion, so its VGS falls with temperature
xflat_follow flat_mirror flat_drive flat_top VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xflat_r1 flat_top flat_r1 VSS sky130_fd_pr__res_high_po w=0.69 l=125 $ about 630 kOhm in all, 0.49 V of VGS gives 0.77 uA at tt
xflat_r2 flat_r1 flat_r2 VSS sky130_fd_pr__res_high_po w=0.69 l=125
xflat_r3 flat_r2 flat_r3 VSS sky130_fd_pr__res_high_po w=0.69 l=125
xflat_r4 flat_r3 flat_r4 VSS sky130_fd_pr__res_high_po w=0.69 l=125
xflat_r5 flat_r4 flat_r5 VSS sky130_fd_pr__res_high_po w=0.69 l=125
xflat_r6 flat_r5 flat_r6 VSS sky130_fd_pr__res_high_po w=0.69 l=125
xflat_r7 flat_r6 flat_r7 VSS sky130_fd_pr__res_high_po w=0.69 l=125
xflat_r8 flat_r7 flat_r8 VSS sky130_fd_pr__res_high_po w=0.69 l=125
xflat_r9 flat_r8 flat_r9 VSS sky130_fd_pr__res_high_po w=0.69 l=125
xflat_r10 flat_r9 flat_r10 VSS sky130_fd_pr__res_high_po w=0.69 l=125
xflat_r11 flat_r10 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=125
xflat_cc flat_drive VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, without it the loop rings against the gate of xflat_sense
xflat_p flat_mirror flat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ lvt leaves the follower 0.4 V at ss_cold
xflat_out flat_n flat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ matches xflat_p
xflat_n flat_n flat_n VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ moderate inversion, low VDSsat for the replica node at 0.13 V

* power down and clamp off
xoff_ib IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch, no DC current
xoff_casc casc_p EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch, no DC current
xoff_n bias_n ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch, no DC current
xoff_mirror mirror ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch, no DC current
xoff_gate GATE EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges 10 pF in about a microsecond, L=0.5 keeps its leakage off GATE
xoff_replica replica FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch, no DC current
xoff_replica_en replica EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch, no DC current
xoff_clamp clamp_bias FASTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch, no DC current
xoff_clamp_en clamp_bias ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch, no DC current
xoff_flat flat_drive FASTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch, no DC current
xoff_flat_mirror flat_mirror FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch, no DC current

.ends tousca_we_amp
