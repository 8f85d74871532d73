TOUSCA loop stability: each loop broken by a zero-valued probe, the others closed

.include build/stdcells.spice
.include build/tousca_core.spice
.include benches/leaves.inc
.include benches/cell.inc

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 0
.include benches/references.inc

.include benches/held_logic.inc

xdut vdd 0 en clk vref_we vref_re we re ce ce_amp gate gate_amp casg casg_out buf buf_fb out cmp
+ cmp_en fast t5 t4 t3 t2 t1 t0 ib_mir ib_mir we tousca_core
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

set names = ( control we cascode buffer )
* Figure suffixes sit in variables, because $name_pm_deg would read as one
* variable name and "$name""_pm_deg" keeps the quotes.
set dc_gain_db = _dc_gain_db
set crossover_khz = _crossover_khz
set pm_deg = _pm_deg
set peak_beyond_db = _peak_beyond_db
set amps = ( ce_amp gate_amp casg_out buf )
set loopbacks = ( ce gate casg buf_fb )
set index = 1
while $index le 4
  set name = $names[$index]
  set amp = $amps[$index]
  set back = $loopbacks[$index]

  * voltage injection, then current injection
  alter vp_$name acmag=1
  alter ip_$name acmag=0
  ac dec 20 0.1 100meg
  let tv = -v($amp)/v($back)
  set injected_v = $curplot
  alter vp_$name acmag=0
  alter ip_$name acmag=1
  ac dec 20 0.1 100meg
  alter ip_$name acmag=0
  let ti = (1 + i(vp_$name))/(-i(vp_$name))
  let tv = {$injected_v}.tv
  let gain_db = db((tv*ti - 1)/(tv + ti + 2))
  let gain_ph = cph((tv*ti - 1)/(tv + ti + 2))*180/pi

  * A failed meas keeps whatever the name held before, so the crossover
  * starts from a value that no crossing can give, and a loop that never
  * crosses 0 dB prints no margin, which fails its row.
  let crossover = -1
  meas ac crossover when gain_db=0 fall=1
  meas ac gain_dc find gain_db at=0.1
  echo "$name$dc_gain_db = $&gain_dc"
  if crossover gt 0
    meas ac phase_at_crossover find gain_ph at=crossover
    let margin = 180 + phase_at_crossover
    while margin gt 180
      let margin = margin - 360
    end
    while margin le -180
      let margin = margin + 360
    end
    let crossover_khz = crossover/1e3
    let beyond = real(frequency) gt 2*crossover
    let peak_beyond = vecmax(gain_db*beyond - 200*(1 - beyond))
    echo "$name$crossover_khz = $&crossover_khz"
    echo "$name$pm_deg = $&margin"
    echo "$name$peak_beyond_db = $&peak_beyond"
  else
    echo "$name loop: no 0 dB crossing from 0.1 Hz to 100 MHz, so no margin"
  end
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
