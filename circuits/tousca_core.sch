v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -800 -140 0 0 0.4 0.4 {}
T {IB_MIR and WE_SINK pairs: a bench meters the bias and keep-alive currents there} -800 800 0 0 0.4 0.4 {}
C {iopin.sym} -700 -80 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -700 -50 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -700 -20 0 0 {name=p3 lab=EN sim_pinnumber=3}
C {ipin.sym} -700 10 0 0 {name=p4 lab=CLK sim_pinnumber=4}
C {ipin.sym} -700 40 0 0 {name=p5 lab=VREF_WE sim_pinnumber=5}
C {ipin.sym} -700 70 0 0 {name=p6 lab=VREF_RE sim_pinnumber=6}
C {iopin.sym} -700 100 0 0 {name=p7 lab=WE sim_pinnumber=7}
C {iopin.sym} -700 130 0 0 {name=p8 lab=RE sim_pinnumber=8}
C {iopin.sym} -700 160 0 0 {name=p9 lab=CE sim_pinnumber=9}
C {opin.sym} -700 190 0 0 {name=p10 lab=CE_AMP sim_pinnumber=10}
C {ipin.sym} -700 220 0 0 {name=p11 lab=GATE sim_pinnumber=11}
C {opin.sym} -700 250 0 0 {name=p12 lab=GATE_AMP sim_pinnumber=12}
C {ipin.sym} -700 280 0 0 {name=p13 lab=CASG sim_pinnumber=13}
C {opin.sym} -700 310 0 0 {name=p14 lab=CASG_OUT sim_pinnumber=14}
C {opin.sym} -700 340 0 0 {name=p15 lab=BUF sim_pinnumber=15}
C {ipin.sym} -700 370 0 0 {name=p16 lab=BUF_FB sim_pinnumber=16}
C {opin.sym} -700 400 0 0 {name=p17 lab=OUT sim_pinnumber=17}
C {opin.sym} -700 430 0 0 {name=p18 lab=CMP sim_pinnumber=18}
C {ipin.sym} -700 460 0 0 {name=p19 lab=CMP_EN sim_pinnumber=19}
C {ipin.sym} -700 490 0 0 {name=p20 lab=FAST sim_pinnumber=20}
C {ipin.sym} -700 520 0 0 {name=p21 lab=TRIM5 sim_pinnumber=21}
C {ipin.sym} -700 550 0 0 {name=p22 lab=TRIM4 sim_pinnumber=22}
C {ipin.sym} -700 580 0 0 {name=p23 lab=TRIM3 sim_pinnumber=23}
C {ipin.sym} -700 610 0 0 {name=p24 lab=TRIM2 sim_pinnumber=24}
C {ipin.sym} -700 640 0 0 {name=p25 lab=TRIM1 sim_pinnumber=25}
C {ipin.sym} -700 670 0 0 {name=p26 lab=TRIM0 sim_pinnumber=26}
C {opin.sym} -700 700 0 0 {name=p27 lab=IB_MIR sim_pinnumber=27}
C {ipin.sym} -700 730 0 0 {name=p28 lab=IB_MIR_LOAD sim_pinnumber=28}
C {iopin.sym} -700 760 0 0 {name=p29 lab=WE_SINK sim_pinnumber=29}
T {enable and FAST complements} 1200 -220 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_2.sym} 1300 -100 0 0 {name=xinv_en VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 -100 0 0 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1340 -100 0 1 {name=l2 sig_type=std_logic lab=enb}
C {sky130_stdcells/inv_2.sym} 1300 0 0 0 {name=xinv_fast VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 0 0 0 {name=l3 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 1340 0 0 1 {name=l4 sig_type=std_logic lab=fastb}
T {blocks} -100 -220 0 0 0.4 0.4 {}
C {tousca_bias.sym} 0 -100 0 0 {name=xbias}
C {lab_pin.sym} -80 -100 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -80 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -60 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} -80 -40 0 0 {name=l8 sig_type=std_logic lab=enb}
C {lab_pin.sym} 80 -100 0 1 {name=l9 sig_type=std_logic lab=ib_ctrl}
C {lab_pin.sym} 80 -80 0 1 {name=l10 sig_type=std_logic lab=ib_we}
C {lab_pin.sym} 80 -60 0 1 {name=l11 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 80 -40 0 1 {name=l12 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 80 -20 0 1 {name=l13 sig_type=std_logic lab=IB_MIR}
C {lab_pin.sym} 80 0 0 1 {name=l14 sig_type=std_logic lab=ib_dac}
C {tousca_ctrl_amp.sym} 400 -100 0 0 {name=xctrl}
C {lab_pin.sym} 320 -100 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -80 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -60 0 0 {name=l17 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 -40 0 0 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 -20 0 0 {name=l19 sig_type=std_logic lab=ib_ctrl}
C {lab_pin.sym} 320 0 0 0 {name=l20 sig_type=std_logic lab=VREF_RE}
C {lab_pin.sym} 320 20 0 0 {name=l21 sig_type=std_logic lab=RE}
C {lab_pin.sym} 480 -100 0 1 {name=l22 sig_type=std_logic lab=CE_AMP}
C {tousca_we_amp.sym} 800 -100 0 0 {name=xwe}
C {lab_pin.sym} 720 -100 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -80 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -60 0 0 {name=l25 sig_type=std_logic lab=EN}
C {lab_pin.sym} 720 -40 0 0 {name=l26 sig_type=std_logic lab=enb}
C {lab_pin.sym} 720 -20 0 0 {name=l27 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 720 0 0 0 {name=l28 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 720 20 0 0 {name=l29 sig_type=std_logic lab=ib_we}
C {lab_pin.sym} 720 40 0 0 {name=l30 sig_type=std_logic lab=VREF_WE}
C {lab_pin.sym} 720 60 0 0 {name=l31 sig_type=std_logic lab=WE}
C {lab_pin.sym} 880 -100 0 1 {name=l32 sig_type=std_logic lab=GATE_AMP}
C {tousca_mirror.sym} 0 250 0 0 {name=xmirror}
C {lab_pin.sym} -80 250 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 270 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 290 0 0 {name=l35 sig_type=std_logic lab=EN}
C {lab_pin.sym} -80 310 0 0 {name=l36 sig_type=std_logic lab=enb}
C {lab_pin.sym} -80 330 0 0 {name=l37 sig_type=std_logic lab=FAST}
C {lab_pin.sym} -80 350 0 0 {name=l38 sig_type=std_logic lab=IB_MIR_LOAD}
C {lab_pin.sym} -80 370 0 0 {name=l39 sig_type=std_logic lab=WE_SINK}
C {lab_pin.sym} -80 390 0 0 {name=l40 sig_type=std_logic lab=cd}
C {lab_pin.sym} 80 250 0 1 {name=l41 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 80 270 0 1 {name=l42 sig_type=std_logic lab=CASG_OUT}
C {tousca_mirror_core.sym} 0 480 0 0 {name=xmirror_core}
C {lab_pin.sym} -80 480 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 500 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 520 0 0 {name=l121 sig_type=std_logic lab=GATE}
C {lab_pin.sym} -80 540 0 0 {name=l122 sig_type=std_logic lab=WE}
C {lab_pin.sym} 80 480 0 1 {name=l123 sig_type=std_logic lab=CASG}
C {lab_pin.sym} 80 500 0 1 {name=l124 sig_type=std_logic lab=cd}
C {lab_pin.sym} 80 520 0 1 {name=l125 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 80 540 0 1 {name=l43 sig_type=std_logic lab=OUT}
C {tousca_buffer.sym} 400 250 0 0 {name=xbuffer}
C {lab_pin.sym} 320 250 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 270 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 290 0 0 {name=l46 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 310 0 0 {name=l47 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 330 0 0 {name=l48 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 320 350 0 0 {name=l49 sig_type=std_logic lab=VREF_WE}
C {lab_pin.sym} 320 370 0 0 {name=l50 sig_type=std_logic lab=BUF_FB}
C {lab_pin.sym} 480 250 0 1 {name=l51 sig_type=std_logic lab=BUF}
C {tousca_trim_dac.sym} 800 250 0 0 {name=xdac}
C {lab_pin.sym} 720 250 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 270 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 290 0 0 {name=l54 sig_type=std_logic lab=EN}
C {lab_pin.sym} 720 310 0 0 {name=l55 sig_type=std_logic lab=enb}
C {lab_pin.sym} 720 330 0 0 {name=l56 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 720 350 0 0 {name=l57 sig_type=std_logic lab=IB_MIR_LOAD}
C {lab_pin.sym} 720 370 0 0 {name=l58 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 720 390 0 0 {name=l59 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 720 410 0 0 {name=l60 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 720 430 0 0 {name=l61 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 720 450 0 0 {name=l62 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 720 470 0 0 {name=l63 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 880 250 0 1 {name=l64 sig_type=std_logic lab=OUT}
C {tousca_comparator.sym} 1200 250 0 0 {name=xcmp}
C {lab_pin.sym} 1120 250 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 270 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 290 0 0 {name=l67 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1120 310 0 0 {name=l68 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1120 330 0 0 {name=l69 sig_type=std_logic lab=CMP_EN}
C {lab_pin.sym} 1120 350 0 0 {name=l70 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1120 370 0 0 {name=l71 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 1120 390 0 0 {name=l72 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 1120 410 0 0 {name=l73 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1280 250 0 1 {name=l74 sig_type=std_logic lab=CMP}
T {readout resistor, 200 kOhm in ten pieces of 20 kOhm} -100 620 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=rout1
W=0.69
L=41.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 750 0 1 {name=l75 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 0 690 0 1 {name=l76 sig_type=std_logic lab=rout1}
C {lab_pin.sym} -20 720 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 720 0 0 {name=rout2
W=0.69
L=41.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 750 0 1 {name=l78 sig_type=std_logic lab=rout1}
C {lab_pin.sym} 100 690 0 1 {name=l79 sig_type=std_logic lab=rout2}
C {lab_pin.sym} 80 720 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 720 0 0 {name=rout3
W=0.69
L=41.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 750 0 1 {name=l81 sig_type=std_logic lab=rout2}
C {lab_pin.sym} 200 690 0 1 {name=l82 sig_type=std_logic lab=rout3}
C {lab_pin.sym} 180 720 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 720 0 0 {name=rout4
W=0.69
L=41.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 750 0 1 {name=l84 sig_type=std_logic lab=rout3}
C {lab_pin.sym} 300 690 0 1 {name=l85 sig_type=std_logic lab=rout4}
C {lab_pin.sym} 280 720 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 720 0 0 {name=rout5
W=0.69
L=41.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 750 0 1 {name=l87 sig_type=std_logic lab=rout4}
C {lab_pin.sym} 400 690 0 1 {name=l88 sig_type=std_logic lab=rout5}
C {lab_pin.sym} 380 720 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 720 0 0 {name=rout6
W=0.69
L=41.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 750 0 1 {name=l90 sig_type=std_logic lab=rout5}
C {lab_pin.sym} 500 690 0 1 {name=l91 sig_type=std_logic lab=rout6}
C {lab_pin.sym} 480 720 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 720 0 0 {name=rout7
W=0.69
L=41.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 750 0 1 {name=l93 sig_type=std_logic lab=rout6}
C {lab_pin.sym} 600 690 0 1 {name=l94 sig_type=std_logic lab=rout7}
C {lab_pin.sym} 580 720 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 720 0 0 {name=rout8
W=0.69
L=41.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 750 0 1 {name=l96 sig_type=std_logic lab=rout7}
C {lab_pin.sym} 700 690 0 1 {name=l97 sig_type=std_logic lab=rout8}
C {lab_pin.sym} 680 720 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 720 0 0 {name=rout9
W=0.69
L=41.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 750 0 1 {name=l99 sig_type=std_logic lab=rout8}
C {lab_pin.sym} 800 690 0 1 {name=l100 sig_type=std_logic lab=rout9}
C {lab_pin.sym} 780 720 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 720 0 0 {name=rout10
W=0.69
L=41.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 750 0 1 {name=l102 sig_type=std_logic lab=rout9}
C {lab_pin.sym} 900 690 0 1 {name=l103 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 880 720 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {cell short while EN is low} 1100 620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 720 0 0 {name=short
W=2
L=0.5
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1270 690 0 1 {name=l105 sig_type=std_logic lab=WE}
C {lab_pin.sym} 1230 720 0 0 {name=l106 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1270 750 0 1 {name=l107 sig_type=std_logic lab=CE}
C {lab_pin.sym} 1270 720 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {estimated wire loads of the top assembly between the leaves: CE to the cell-short switch and the pad, BUF to the comparator and the pad} -100 860 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 960 0 0 {name=wire_ce model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l113 sig_type=std_logic lab=CE}
C {lab_pin.sym} 320 990 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 960 0 0 {name=wire_buf model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 930 0 1 {name=l117 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 640 990 0 1 {name=l118 sig_type=std_logic lab=VSS}
