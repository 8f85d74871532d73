TOUSCA supply rejection: a 20 mV supply tone at 1 uA, small signal

.include build/stdcells.spice
.include build/tousca_core.spice
.include circuits/tousca_top.spice
.include benches/leaves.inc
.include benches/cell.inc

* the supply carries the tone; EN follows the supply as a tied-high pin would
vdd vdd 0 dc {vdd} ac 20m
ven en vdd 0
vclk clk 0 0
.include benches/references.inc

* logic after calibration: levels follow the supply like a CMOS output
vcmp_en cmp_en 0 0
vfast fast 0 0
vt5 t5 vdd 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xdut vdd 0 en clk vref_we vref_re we re ce out buf cmp cmp_en fast t5 t4 t3 t2 t1 t0 tousca_top
xcell we re ce tousca_cell rct_we={rct_we}
cload_out out 0 30p
cload_buf buf 0 30p

.control
op
let rout = (v(buf) - v(out))/@r.xdut.xcore.xrout1.rbody[i]
set rout = "$&rout"
echo "rout_ohm = $rout"
ac dec 1 1k 100k
let tone_current = 1e9*abs(v(buf) - v(out))/$rout
let tone_potential = 1e3*abs(v(we) - v(re))
let i1k = tone_current[0]
let v100k = tone_potential[2]
echo "tone_1k_na = $&i1k"
echo "tone_100k_mv = $&v100k"

* supply band, 10 points a decade from 10 Hz to 10 MHz
ac dec 10 10 10meg
let band_current = 1e9*abs(v(buf) - v(out))/$rout
let band_max = vecmax(band_current)
let band_index = 0
let index = 0
while index lt length(band_current)
  if band_current[index] ge band_max
    let band_index = index
  end
  let index = index + 1
end
let band_hz = 1e-3*real(frequency[band_index])
let band_points = length(band_current)
echo "band_max_na = $&band_max"
echo "band_peak_khz = $&band_hz"
echo "band_points = $&band_points"
.endc
.end
