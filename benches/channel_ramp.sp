TOUSCA channel: supply ramp with EN held low, then calibration at open WE

.include build/stdcells.spice
.include build/tousca_core.spice
.include circuits/tousca_top.spice
.include benches/cell.inc

* supply, references, clock and enable
* the supply ramps from zero in 100 us and EN rises 50 us after it is up
vdd vdd 0 pwl(0 0 100u {vdd})
.include benches/references.inc
vclk clk_s 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
rclk clk_s clk 1k
ven en_s 0 pwl(0 0 150u 0 150.05u {vdd})
ren en_s en 1k

* channel with its user loads
xdut vdd 0 en clk vref_we vref_re we re ce out buf cmp cmp_en fast t5 t4 t3 t2 t1 t0 tousca_top
cload_out out 0 30p
cload_buf buf 0 30p

.model sar d_cosim simulation="$ROOT/build/logic/tousca_sar_cosim.so"
.include benches/sar_cosim.inc

* cell at open WE
vwe_meter we we_cell 0
xcell we_cell re ce tousca_cell rct_we=1e12

.control
save v(out) v(buf) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) i(vwe_meter) @r.xdut.xcore.xrout1.rbody[i]
* ngspice takes the step limit from the first argument. 100 ns gave the
* figures of a 50 ns limit at tt (offset 2.6384 nA both, calibration 0.81468
* against 0.81461 ms) in 82 s instead of 114 s.
tran 100n 1200u
let ir = @r.xdut.xcore.xrout1.rbody[i]
let icell = i(vwe_meter)
let readout = v(buf) - v(out)
meas tran t_done when v(done)=0.9 rise=1
meas tran ir0 avg ir from=1180u to=1200u
meas tran icell0 avg icell from=1180u to=1200u
meas tran readout0 avg readout from=1180u to=1200u
let band = abs(readout - readout0)
meas tran t_settle when band=1m fall=last from=150u to=1200u
let t_end = t_done
if t_settle gt t_done
  let t_end = t_settle
end
let t_cal = 1e3*(t_end - 150u)
let offset = 1e9*(ir0 - icell0)
echo "offset_na = $&offset"
echo "calibrated_ms = $&t_cal"
.endc
.end
