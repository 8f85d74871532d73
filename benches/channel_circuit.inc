* TOUSCA channel with the search logic, its loads and the stepped cell, for the
* channel bench and the calibration record. The deck gives the d_cosim model
* sar, because signoff fills in $ROOT only there.
.include build/stdcells.spice
.include build/tousca_core.spice

* supply, references, clock and enable
vdd vdd 0 {vdd}
.include benches/references.inc
vclk clk_s 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
rclk clk_s clk 1k
ven en_s 0 pwl(0 0 20u 0 20.05u {vdd})
ren en_s en 1k

* channel with its user loads, the core's pairs joined as in tousca_top
* Magic renumbers the devices of a drawn leaf, so the keep-alive sink and the
* bias current are metered on the core's pairs instead of probed by name.
xdut vdd 0 en clk vref_we vref_re we re ce ce gate gate casg casg buf buf out cmp cmp_en fast
+ t5 t4 t3 t2 t1 t0 ib_mir ib_mir_load we_sink tousca_core
vmeter_bias ib_mir_load ib_mir 0
vmeter_keep_alive we we_sink 0
cload_out out 0 30p
cload_buf buf 0 30p

.include benches/sar_cosim.inc

* cell: open WE while calibrating, then 6.5 MOhm, 650 kOhm and 162 kOhm
vwe_meter we we_cell 0
rs_we we_cell we_dl 1k
cdl_we we_dl sol 10n
rct_open we_dl sol 1e12
s100n we_dl r100n step1 0 cellswitch
r100n r100n sol 6.5meg
s1u we_dl r1u step2 0 cellswitch
r1u r1u sol 650k
s4u we_dl r4u step3 0 cellswitch
r4u r4u sol 162k
rs_re re re_dl 1k
cdl_re re_dl sol 10n
rct_re re_dl sol 100meg
rs_ce ce ce_dl 1k
cdl_ce ce_dl sol 10n
rct_ce ce_dl sol 10k
.model cellswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15
vstep1 step1 0 pwl(0 0 1120u 0 1120.1u 1 1270u 1 1270.1u 0)
vstep2 step2 0 pwl(0 0 1270u 0 1270.1u 1 1420u 1 1420.1u 0)
vstep3 step3 0 pwl(0 0 1420u 0 1420.1u 1)
