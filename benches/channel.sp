TOUSCA channel: power-up calibration at open WE, then 100 nA, 1 uA and 4 uA

.include benches/channel_circuit.inc
.model sar d_cosim simulation="$ROOT/build/logic/tousca_sar_cosim.so"

.control
save v(out) v(buf) v(we) v(re) v(ce) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(fast) v(cmp_en)
+ i(vwe_meter) @r.xdut.xrout1.rbody[i] i(vdd) i(vmeter_keep_alive)
* ngspice takes the step limit from the first argument. 100 ns gave the
* figures of a 50 ns limit within 0.01 nA at tt in 90 s instead of 166 s,
* while 250 ns moved the pre-trim reading by 0.24 nA.
tran 100n 1570u
let ir = @r.xdut.xrout1.rbody[i]
let icell = i(vwe_meter)
let readout = v(buf) - v(out)

* zero reading, pre-trim reading at the first trial, and calibration time
meas tran t_trial when v(t4)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1

* cell potential when FAST falls, and the time it first came within 5 mV of 650 mV
* The WE amplifier's offset can keep the cell a few mV short of 650 mV itself.
* A failed meas keeps the value it had, so each starts from one that fails plainly.
let vcell = v(we) - v(re)
let t_fast_end = 0
let vcell_fast_end = 0
let t_charged = 1
meas tran t_fast_end when v(fast)=0.9 fall=1
meas tran vcell_fast_end find vcell when v(fast)=0.9 fall=1
meas tran t_charged when vcell=0.645 rise=1

* pass device from enable to DONE, keep-alive sink while FAST is high, and I_K at rest
* MP_PASS sits in the extracted core, so its current is taken as what leaves
* WE: the cell current and the keep-alive sink with its FAST boost.
let keep_alive = i(vmeter_keep_alive)
let pass_current = icell + keep_alive
* EN's edge couples a displacement current of under a nanosecond through the
* gates on WE into the meter, so the window opens 50 ns after that edge ends.
let until_done = (time ge 20.1u) * (time le t_done)
let pass_peak = vecmax(pass_current*until_done)
meas tran ik_fast avg keep_alive from=300u to=400u
meas tran ik_rest avg keep_alive from=1100u to=1120u
meas tran ir_pre find ir when v(t4)=0.9 rise=1
meas tran icell_pre find icell when v(t4)=0.9 rise=1
meas tran ir0 avg ir from=1100u to=1120u
meas tran icell0 avg icell from=1100u to=1120u
meas tran readout0 avg readout from=1100u to=1120u
let band = abs(readout - readout0)
meas tran t_settle when band=1m fall=last from=20u to=1120u

* tracking points
meas tran ir1 avg ir from=1250u to=1270u
meas tran icell1 avg icell from=1250u to=1270u
meas tran ir2 avg ir from=1400u to=1420u
meas tran icell2 avg icell from=1400u to=1420u
meas tran ir3 avg ir from=1550u to=1570u
meas tran icell3 avg icell from=1550u to=1570u

let offset = 1e9*(ir0 - icell0)
let pretrim = 1e9*(ir_pre - icell_pre)
let residual = 1e9*(icell_pre - icell0)
let err1 = 100*((ir1 - ir0)/(icell1 - icell0) - 1)
let err2 = 100*((ir2 - ir0)/(icell2 - icell0) - 1)
let err3 = 100*((ir3 - ir0)/(icell3 - icell0) - 1)
let t_end = t_done
if t_settle gt t_done
  let t_end = t_settle
end
let t_cal = 1e3*(t_end - 20u)
let code = 32*(v(t5)[length(time)-1] gt 0.9) + 16*(v(t4)[length(time)-1] gt 0.9) + 8*(v(t3)[length(time)-1] gt 0.9) + 4*(v(t2)[length(time)-1] gt 0.9) + 2*(v(t1)[length(time)-1] gt 0.9) + (v(t0)[length(time)-1] gt 0.9)
echo "trim_code = $&code"
echo "we_residual_na = $&residual"
echo "pretrim_offset_na = $&pretrim"
echo "offset_na = $&offset"
echo "gain_error_pct = $&err1"
echo "gain_error_pct = $&err2"
echo "gain_error_pct = $&err3"
echo "calibrated_ms = $&t_cal"
let pass_peak_ua = 1e6*pass_peak
let fast_end_us = 1e6*(t_fast_end - 20u)
let fast_end_error_mv = 1e3*(vcell_fast_end - 0.65)
let charged_us = 1e6*(t_charged - 20u)
let ik_fast_ua = 1e6*ik_fast
let ik_rest_na = 1e9*ik_rest
echo "pass_peak_ua = $&pass_peak_ua"
echo "fast_end_us = $&fast_end_us"
echo "fast_end_error_mv = $&fast_end_error_mv"
echo "charged_us = $&charged_us"
echo "ik_fast_ua = $&ik_fast_ua"
echo "ik_rest_na = $&ik_rest_na"
.endc
.end
