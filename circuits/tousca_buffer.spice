* TOUSCA readout buffer, 1.3 V unity gain into the readout resistor

.subckt tousca_buffer VDD VSS EN ENB IB VIN FB BUF

* bias
xdiode_ib IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, long L for mirror accuracy
xcopy_ib nbias IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with xdiode_ib

* NMOS unit row, D S S N T S S D on the nbias gate line, S = xsink, N = xdiode_n, T = xtail
xdiode_n nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cell of the NMOS mirrors
xtail tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, one unit cell
xsink_1 BUF nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four unit cells, 4 uA sink and quiescent current
xsink_2 BUF nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_3 BUF nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_4 BUF nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit_dummy_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit_dummy_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, ABBA with end dummies, A = xin_p (VIN), B = xin_n (FB)
xin_p_1 fold_p VIN tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two of 1.5/12, 36 um2 a side for offset, low W/L keeps gm and GBW down
xin_p_2 fold_p VIN tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin_n_1 fold_n FB tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xin_p
xin_n_2 fold_n FB tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin_dummy_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin_dummy_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cascodes, ABBA with end dummies, A = xcas_p, B = xcas_n
xcas_p_1 stage1 VIN fold_p VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt on VIN leaves the pair about 0.2 V, low node for the compensation
xcas_p_2 stage1 VIN fold_p VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas_n_1 mirror VIN fold_n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xcas_p, equal drain voltages on the pair
xcas_n_2 mirror VIN fold_n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas_dummy_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas_dummy_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror loads, ABBA with end dummies, A = xload_d, B = xload_o
xload_d_1 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for room at ss_cold, 32 um2 and low gm for offset
xload_d_2 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_o_1 stage1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xload_d
xload_o_2 stage1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dummy_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dummy_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage
xout_1 BUF stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four of 8/1, 4 to 8.5 uA near weak inversion for gm
xout_2 BUF stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_3 BUF stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_4 BUF stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* compensation
* The capacitor from BUF returns through the cascode's source, and the gate of
* xout sees a capacitor to VDD only, so that gate follows a supply tone above
* the loop's bandwidth and the output current does not.
* xmiller is four 22.5 um units (the kit's largest is 30 um), the area of one
* 45 um square with a little more edge.
xmiller_1 fold_p BUF sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 4 pF, GBW near 250 kHz
xmiller_2 fold_p BUF sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xmiller_3 fold_p BUF sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xmiller_4 fold_p BUF sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xgate stage1 VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, holds the gate to VDD at high frequency

* power-down
xoff_ib IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, carries no current
xoff_nbias nbias ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, carries no current
xoff_mirror mirror EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, carries no current
xoff_stage1 stage1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, carries no current
xoff_buf BUF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L keeps its leakage off BUF

.ends tousca_buffer
