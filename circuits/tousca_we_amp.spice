* tousca_we_amp: folded-cascode WE amplifier, compensated by the gate capacitance of MP_PASS and MP_COPY

.subckt tousca_we_amp VDD VSS EN ENB FAST FASTB IB VREF_WE WE GATE

* Every drawn finger is its own instance, and each finger has its own diffusion,
* 0.29 um past the gate. Dummies have every terminal on their rail.

* bias
xbias_p_1 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ IB diode, four 0.25 uA units of 4/4
xbias_p_2 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_p_3 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_p_4 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_src bias_n IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, so the tail tracks the fold sources at every corner
xcasc_sink casc_p bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 0.12 uA, L=20 is the longest PDK bin
xcasc_bias casc_p casc_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong inversion, puts the fold nodes about 0.27 V below VDD

* tail and bias_n units, four rows of w=0.5 l=10 fingers on the bias_n gate line
* xbias_n and xreplica_sink sit in the middle rows among the tail's fingers.
xbias_n bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.25 uA in strong inversion, so VGS also biases the NMOS cascodes
xtail_1 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 57 units, 14.25 uA, the pair's gm sets the open-WE crossover against the cell's 16 kHz zero
xtail_2 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_3 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_4 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_5 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_6 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_7 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_8 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_9 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_10 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_11 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_12 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_13 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_14 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_15 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_16 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_17 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_18 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_19 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_20 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_21 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_22 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_23 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_24 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_25 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_26 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_27 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_28 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_29 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_30 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_31 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_32 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_33 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_34 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_35 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_36 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_37 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_38 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_39 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_40 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_41 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_42 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_43 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_44 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_45 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_46 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_47 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_48 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_49 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_50 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_51 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_52 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_53 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_54 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_55 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_56 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_57 tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreplica_sink_1 replica_sink bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 units, 1.25 uA, xshift takes 1 uA and leaves 0.25 uA that follows the bias
xreplica_sink_2 replica_sink bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreplica_sink_3 replica_sink bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreplica_sink_4 replica_sink bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreplica_sink_5 replica_sink bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_dummy_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_dummy_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_dummy_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_dummy_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_dummy_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_dummy_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_dummy_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_dummy_8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_dummy_9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair, rows ABBA repeated over BAAB repeated, A = xin_we (WE), B = xin_ref (VREF_WE)
xin_we_1 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 of 8/4, weak inversion, 1024 um2 for flicker noise and offset
xin_we_2 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_3 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_4 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_5 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_6 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_7 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_8 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_9 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_10 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_11 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_12 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_13 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_14 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_15 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_16 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_17 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_18 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_19 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_20 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_21 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_22 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_23 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_24 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_25 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_26 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_27 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_28 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_29 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_30 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_31 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_we_32 fold_we WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_1 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xin_we
xin_ref_2 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_3 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_4 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_5 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_6 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_7 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_8 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_9 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_10 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_11 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_12 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_13 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_14 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_15 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_16 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_17 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_18 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_19 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_20 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_21 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_22 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_23 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_24 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_25 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_26 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_27 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_28 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_29 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_30 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_31 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref_32 fold_ref VREF_WE tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_dummy_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_dummy_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_dummy_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_dummy_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* folding sources and cascodes
* Rows of 17 A and 17 B, the second row the first with A and B swapped.
xfold_we_1 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 34 units, 8.5 uA, leaves the cascodes 1.4 uA at tt
xfold_we_2 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_3 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_4 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_5 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_6 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_7 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_8 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_9 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_10 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_11 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_12 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_13 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_14 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_15 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_16 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_17 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_18 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_19 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_20 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_21 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_22 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_23 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_24 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_25 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_26 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_27 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_28 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_29 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_30 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_31 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_32 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_33 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_we_34 fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_1 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xfold_we
xfold_ref_2 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_3 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_4 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_5 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_6 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_7 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_8 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_9 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_10 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_11 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_12 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_13 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_14 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_15 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_16 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_17 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_18 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_19 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_20 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_21 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_22 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_23 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_24 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_25 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_26 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_27 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_28 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_29 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_30 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_31 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_32 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_33 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_ref_34 fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_dummy_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_dummy_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_dummy_3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_dummy_4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc_we mirror casc_p fold_we VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, small VDSsat for GATE swing up
xcasc_ref GATE casc_p fold_ref VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xcasc_we

* cascoded mirror load
xncasc_we mirror bias_n low_we VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, holds xload about 0.17 V above VSS for GATE swing down
xncasc_out GATE bias_n low_out VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xncasc_we
xload_we low_we mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low gm against the pair, small gate keeps the mirror pole above 20 MHz
xload_out low_out mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xload_we

* output clamp while FAST is high
* The replica's fingers are drawn as MP_PASS's, one row with a dummy at each end.
xreplica_1 replica_1 replica VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four MP_PASS fingers in series, so MP_PASS carries 32 times this
xreplica_2 replica_2 replica replica_1 VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreplica_3 replica_3 replica replica_2 VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreplica_4 replica replica replica_3 VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreplica_dummy_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreplica_dummy_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreplica_on replica FAST replica_sink VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, about 2 uA while FAST is high
xreplica_flat_1 replica_sink flat_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xflat_n, 0.77 uA, so MP_PASS holds 26 to 28 uA at tt
xreplica_flat_2 replica_sink flat_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplica_flat_3 replica_sink flat_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplica_flat_4 replica_sink flat_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshift_src_1 shift_feed IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, 1 uA
xshift_src_2 shift_feed IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshift_src_3 shift_feed IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshift_src_4 shift_feed IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshift_on clamp_bias FASTB shift_feed VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 1 uA while FAST is high
xshift clamp_bias clamp_bias replica VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level shift, 1 uA at the density of xclamp
xclamp_1 VDD clamp_bias GATE VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 times xshift, above the 8.5 uA pull-down of the amplifier
xclamp_2 VDD clamp_bias GATE VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclamp_3 VDD clamp_bias GATE VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclamp_4 VDD clamp_bias GATE VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclamp_5 VDD clamp_bias GATE VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclamp_6 VDD clamp_bias GATE VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clamp current, VGS over R
* The replica runs mostly on VGS over R, which stays within 2% over tt, ss_cold
* and ff_hot. The bias alone falls to 0.6 of typical at ss_cold, where MP_PASS
* must still charge WE within FAST. The 0.25 uA left from the bias offsets part
* of the resistor spread at the crossings.
xflat_src flat_feed IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 0.25 uA
xflat_on flat_drive FASTB flat_feed VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 0.25 uA while FAST is high
xflat_sense_1 flat_drive flat_top VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, so its VGS falls with temperature
xflat_sense_2 flat_drive flat_top VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xflat_sense_3 flat_drive flat_top VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xflat_sense_4 flat_drive flat_top VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xflat_follow flat_mirror flat_drive flat_top VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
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
xflat_p_1 flat_mirror flat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt leaves the follower 0.4 V at ss_cold
xflat_p_2 flat_mirror flat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xflat_out_1 flat_n flat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xflat_p
xflat_out_2 flat_n flat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xflat_n_1 flat_n flat_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate inversion, low VDSsat for the replica node at 0.13 V
xflat_n_2 flat_n flat_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xflat_n_3 flat_n flat_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xflat_n_4 flat_n flat_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power down and clamp off, minimum switches with no DC current
xoff_ib IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_casc casc_p EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_n bias_n ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_mirror mirror ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_gate GATE EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges 10 pF in about a microsecond, L=0.5 keeps its leakage off GATE
xoff_replica replica FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_replica_en replica EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_clamp clamp_bias FASTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_clamp_en clamp_bias ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_flat flat_drive FASTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_flat_mirror flat_mirror FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends tousca_we_amp
