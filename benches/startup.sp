TOUSCA bias start-up as the supply ramps with EN tied high

.include build/stdcells.spice
.include build/tousca_core.spice
.include benches/leaves.inc
.include benches/cell.inc

.param ramp = {vdd_ramp_us*1e-6}
.csparam ramp_end = {10u + vdd_ramp_us*1e-6}
vdd vdd 0 pwl(0 0 10u 0 {10u + ramp} {vdd})
ren vdd en 1k
vclk clk 0 0
.include benches/references.inc

* logic inputs held low, as the search logic gives them in reset
vcmp_en cmp_en 0 0
vfast fast 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* the core's pairs joined as in tousca_top, with the copy support's 1 uA bias
* metered on its pair, because Magic renumbers the drawn bias's devices
xdut vdd 0 en clk vref_we vref_re we re ce ce gate gate casg casg buf buf out cmp cmp_en fast
+ t5 t4 t3 t2 t1 t0 ib_mir ib_mir_load we tousca_core
vmeter_bias ib_mir_load ib_mir 0

* The metered current includes the load's gate currents, which the trapezoidal
* rule leaves ringing by a few percent from step to step after the ramp; Gear's
* rule does not.
.option method=gear
xcell we re ce tousca_cell rct_we=1e12
cload_out out 0 30p
cload_buf buf 0 30p

* The settling time runs from the end of the ramp to the last exit of the
* bias current from a 1% band around its final value, and is zero when the
* current has already settled as the ramp ends.
.control
save v(vdd) i(vmeter_bias)
let tstop = ramp_end + 300u
tran 100n $&tstop
let ibias = i(vmeter_bias)
let final = ibias[length(ibias)-1]
let band = abs(ibias/final - 1)
let settle = 0
meas tran t_exit when band=0.01 fall=last
if t_exit gt ramp_end
  let settle = 1e6*(t_exit - ramp_end)
end
let final_ua = 1e6*final
echo "final_bias_ua = $&final_ua"
echo "settle_us = $&settle"
.endc
.end
