TOUSCA supply current at 4 uA, calibrated, from a transient

.include build/stdcells.spice
.include build/tousca_core.spice
.include circuits/tousca_top.spice
.include benches/cell.inc

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
rclk clk_s clk 1k
.include benches/references.inc

.include benches/held_logic.inc

xdut vdd 0 en clk vref_we vref_re we re ce out buf cmp cmp_en fast t5 t4 t3 t2 t1 t0 tousca_top
xcell we re ce tousca_cell rct_we={rct_we}
cload_out out 0 30p
cload_buf buf 0 30p

.control
save i(vdd) v(we) v(out)
tran 50n 100u
let idd = -i(vdd)
meas tran idd_avg avg idd from=20u to=100u
let idd_ua = 1e6*idd_avg
echo "idd_ua = $&idd_ua"
.endc
.end
