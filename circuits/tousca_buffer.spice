* TOUSCA readout buffer, 1.3 V unity gain into the readout resistor

.subckt tousca_buffer VDD VSS EN ENB IB VIN FB BUF

* bias
xdiode_ib IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, long L for mirror accuracy
xcopy_ib nbias IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with xdiode_ib
xdiode_n nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cell of the NMOS mirrors

* input pair
xtail tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, one unit cell
xin_p fold_p VIN tail VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 36 um2 for offset, low W/L keeps gm and GBW down
xin_n fold_n FB tail VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xin_p
xcas_p stage1 VIN fold_p VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt on VIN leaves the pair about 0.2 V, low node for the compensation
xcas_n mirror VIN fold_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xcas_p, equal drain voltages on the pair
xload_d mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for room at ss_cold, 32 um2 and low gm for offset
xload_o stage1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xload_d

* output stage
xout BUF stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ 4 to 8.5 uA near weak inversion for gm
xsink BUF nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ four unit cells, 4 uA sink and quiescent current

* compensation
* The capacitor from BUF returns through the cascode's source, and the gate of
* xout sees a capacitor to VDD only, so that gate follows a supply tone above
* the loop's bandwidth and the output current does not.
xmiller fold_p BUF sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, GBW near 250 kHz
xgate stage1 VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, holds the gate to VDD at high frequency

* power-down
xoff_ib IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, carries no current
xoff_nbias nbias ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, carries no current
xoff_mirror mirror EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, carries no current
xoff_stage1 stage1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, carries no current
xoff_buf BUF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L keeps its leakage off BUF

.ends tousca_buffer
