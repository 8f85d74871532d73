TOUSCA supply current with EN low, from a transient

.include build/stdcells.spice
.include build/tousca_core.spice
.include circuits/tousca_top.spice
.include benches/cell.inc

vdd vdd 0 {vdd}
ven en 0 0
vclk clk_s 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
rclk clk_s clk 1k
.include benches/references.inc

* the search logic in reset gives code 32 with FAST and CMP_EN low
.include benches/held_logic.inc

xdut vdd 0 en clk vref_we vref_re we re ce out buf cmp cmp_en fast t5 t4 t3 t2 t1 t0 tousca_top
xcell we re ce tousca_cell rct_we=1e12
cload_out out 0 30p
cload_buf buf 0 30p

* The operating point may leave a latch balanced, so the current is taken
* from the second half of a transient, after any such state has resolved.
.control
save i(vdd) v(cmp)
tran 100n 100u
let idd = -i(vdd)
meas tran idd_avg avg idd from=50u to=100u
meas tran cmp_level avg v(cmp) from=50u to=100u
let idd_na = 1e9*idd_avg
echo "cmp_v = $&cmp_level"
echo "idd_na = $&idd_na"
.endc
.end
