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
xtail tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=38 l=10 nf=76 ad=5.65 as=5.65 pd=61.62 ps=61.62 $ 76 units, 19 uA, leaves the cascodes 1.6 uA at tt and 0.5 uA at ss_cold

* folding sources and cascodes
xfold_we fold_we IB VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=4 nf=45 ad=27.26 as=27.26 pd=201.63 ps=201.63 $ 45 units, 11 uA
xfold_ref fold_ref IB VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=4 nf=45 ad=27.26 as=27.26 pd=201.63 ps=201.63 $ matches xfold_we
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
xreplica_on replica FAST replica_sink VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 1.75 uA while FAST is high
xreplica_sink replica_sink bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=10 nf=7 ad=0.65 as=0.65 pd=7.11 ps=7.11 $ 7 units, 1.75 uA, xshift takes 1 uA and leaves 0.75 uA, so about 24 uA in MP_PASS
xshift_src shift_feed IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ four units, 1 uA
xshift_on clamp_bias FASTB shift_feed VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 1 uA while FAST is high
xshift clamp_bias clamp_bias replica VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level shift, 1 uA at the density of xclamp
xclamp VDD clamp_bias GATE VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ 12 times xshift, above the 11 uA pull-down of the amplifier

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

.ends tousca_we_amp
