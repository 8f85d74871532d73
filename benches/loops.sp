TOUSCA loop stability: each loop broken by a zero-valued probe, the others closed

.include build/stdcells.spice
.include build/tousca_core.spice
.include benches/cell.inc

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 0
.include benches/references.inc

.include benches/held_logic.inc

xdut vdd 0 en clk vref_we vref_re we re ce ce_amp gate gate_amp casg casg_out buf buf_fb out cmp
+ cmp_en fast t5 t4 t3 t2 t1 t0 tousca_core
xcell we re ce tousca_cell rct_we={rct_we}
cload_out out 0 30p
cload_buf buf 0 30p

* probes: the amplifier side of each break is the first node of the pair
vp_control ce ce_amp dc 0 ac 0
ip_control 0 ce_amp dc 0 ac 0
vp_we gate gate_amp dc 0 ac 0
ip_we 0 gate_amp dc 0 ac 0
vp_cascode casg casg_out dc 0 ac 0
ip_cascode 0 casg_out dc 0 ac 0
vp_buffer buf_fb buf dc 0 ac 0
ip_buffer 0 buf dc 0 ac 0

* The peak gain beyond twice the crossover shows a second crossing, which the
* phase margin alone would miss.
* Loop gain from the two injections (voltage, then current):
* T = (Tv*Ti - 1)/(Tv + Ti + 2), with Tv = -v(a)/v(b) and Ti = (1 + i)/(-i).
.control
op

* control loop
alter vp_control acmag=1
alter ip_control acmag=0
ac dec 20 0.1 100meg
let tv = -v(ce_amp)/v(ce)
set injected_v = $curplot
alter vp_control acmag=0
alter ip_control acmag=1
ac dec 20 0.1 100meg
alter ip_control acmag=0
let ti = (1 + i(vp_control))/(-i(vp_control))
let tv = {$injected_v}.tv
let gain_db = db((tv*ti - 1)/(tv + ti + 2))
let gain_ph = cph((tv*ti - 1)/(tv + ti + 2))*180/pi
meas ac crossover when gain_db=0 fall=1
meas ac phase_at_crossover find gain_ph at=crossover
meas ac gain_dc find gain_db at=0.1
let margin = 180 + phase_at_crossover
while margin gt 180
  let margin = margin - 360
end
while margin le -180
  let margin = margin + 360
end
let crossover_khz = crossover/1e3
echo "control_crossover_khz = $&crossover_khz"
echo "control_dc_gain_db = $&gain_dc"
echo "control_pm_deg = $&margin"
let beyond = real(frequency) gt 2*crossover
let peak_beyond = vecmax(gain_db*beyond - 200*(1 - beyond))
echo "control_peak_beyond_db = $&peak_beyond"

* we loop
alter vp_we acmag=1
alter ip_we acmag=0
ac dec 20 0.1 100meg
let tv = -v(gate_amp)/v(gate)
set injected_v = $curplot
alter vp_we acmag=0
alter ip_we acmag=1
ac dec 20 0.1 100meg
alter ip_we acmag=0
let ti = (1 + i(vp_we))/(-i(vp_we))
let tv = {$injected_v}.tv
let gain_db = db((tv*ti - 1)/(tv + ti + 2))
let gain_ph = cph((tv*ti - 1)/(tv + ti + 2))*180/pi
meas ac crossover when gain_db=0 fall=1
meas ac phase_at_crossover find gain_ph at=crossover
meas ac gain_dc find gain_db at=0.1
let margin = 180 + phase_at_crossover
while margin gt 180
  let margin = margin - 360
end
while margin le -180
  let margin = margin + 360
end
let crossover_khz = crossover/1e3
echo "we_crossover_khz = $&crossover_khz"
echo "we_dc_gain_db = $&gain_dc"
echo "we_pm_deg = $&margin"
let beyond = real(frequency) gt 2*crossover
let peak_beyond = vecmax(gain_db*beyond - 200*(1 - beyond))
echo "we_peak_beyond_db = $&peak_beyond"

* cascode loop
alter vp_cascode acmag=1
alter ip_cascode acmag=0
ac dec 20 0.1 100meg
let tv = -v(casg_out)/v(casg)
set injected_v = $curplot
alter vp_cascode acmag=0
alter ip_cascode acmag=1
ac dec 20 0.1 100meg
alter ip_cascode acmag=0
let ti = (1 + i(vp_cascode))/(-i(vp_cascode))
let tv = {$injected_v}.tv
let gain_db = db((tv*ti - 1)/(tv + ti + 2))
let gain_ph = cph((tv*ti - 1)/(tv + ti + 2))*180/pi
meas ac crossover when gain_db=0 fall=1
meas ac phase_at_crossover find gain_ph at=crossover
meas ac gain_dc find gain_db at=0.1
let margin = 180 + phase_at_crossover
while margin gt 180
  let margin = margin - 360
end
while margin le -180
  let margin = margin + 360
end
let crossover_khz = crossover/1e3
echo "cascode_crossover_khz = $&crossover_khz"
echo "cascode_dc_gain_db = $&gain_dc"
echo "cascode_pm_deg = $&margin"
let beyond = real(frequency) gt 2*crossover
let peak_beyond = vecmax(gain_db*beyond - 200*(1 - beyond))
echo "cascode_peak_beyond_db = $&peak_beyond"

* buffer loop
alter vp_buffer acmag=1
alter ip_buffer acmag=0
ac dec 20 0.1 100meg
let tv = -v(buf)/v(buf_fb)
set injected_v = $curplot
alter vp_buffer acmag=0
alter ip_buffer acmag=1
ac dec 20 0.1 100meg
alter ip_buffer acmag=0
let ti = (1 + i(vp_buffer))/(-i(vp_buffer))
let tv = {$injected_v}.tv
let gain_db = db((tv*ti - 1)/(tv + ti + 2))
let gain_ph = cph((tv*ti - 1)/(tv + ti + 2))*180/pi
meas ac crossover when gain_db=0 fall=1
meas ac phase_at_crossover find gain_ph at=crossover
meas ac gain_dc find gain_db at=0.1
let margin = 180 + phase_at_crossover
while margin gt 180
  let margin = margin - 360
end
while margin le -180
  let margin = margin + 360
end
let crossover_khz = crossover/1e3
echo "buffer_crossover_khz = $&crossover_khz"
echo "buffer_dc_gain_db = $&gain_dc"
echo "buffer_pm_deg = $&margin"
let beyond = real(frequency) gt 2*crossover
let peak_beyond = vecmax(gain_db*beyond - 200*(1 - beyond))
echo "buffer_peak_beyond_db = $&peak_beyond"
.endc
.end
