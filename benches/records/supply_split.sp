TOUSCA supply current split by block at 4 uA, from a transient

.include build/stdcells.spice
.include build/records/tousca_core_split.spice
.include benches/cell.inc

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
rclk clk_s clk 1k
.include benches/references.inc
.include benches/held_logic.inc

* the core with its loop pairs joined, as tousca_top joins them
xdut vdd 0 en clk vref_we vref_re we re ce ce gate gate casg casg buf buf out cmp cmp_en fast
+ t5 t4 t3 t2 t1 t0 ib_mir ib_mir we tousca_core_split
xcell we re ce tousca_cell rct_we=162k
cload_out out 0 30p
cload_buf buf 0 30p

* The readout resistor's current is the buffer's, and the cell current
* comes in through the mirror core.
.control
save i(vdd) i(v.xdut.vsupply_bias) i(v.xdut.vsupply_ctrl) i(v.xdut.vsupply_we)
+ i(v.xdut.vsupply_mirror) i(v.xdut.vsupply_mirror_core) i(v.xdut.vsupply_buffer)
+ i(v.xdut.vsupply_dac) i(v.xdut.vsupply_cmp) i(v.xdut.vsupply_inv_en) i(v.xdut.vsupply_inv_fast)
tran 50n 100u
meas tran total avg i(vdd) from=20u to=100u
let total_ua = -1e6*total
echo "total_ua = $&total_ua"
set unit = _ua
set blocks = ( bias ctrl we mirror mirror_core buffer dac cmp inv_en inv_fast )
foreach block $blocks
  meas tran block_supply avg i(v.xdut.vsupply_$block) from=20u to=100u
  let block_ua = 1e6*block_supply
  echo "$block$unit = $&block_ua"
end
.endc
.end
