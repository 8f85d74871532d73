TOUSCA supply band by block: 20 mV on one block's supply at a time, 1 uA, small signal

.include build/stdcells.spice
.include build/records/tousca_core_split.spice
.include benches/cell.inc

vdd vdd 0 dc {vdd}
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

* the core with its loop pairs joined, as tousca_top joins them
xdut vdd 0 en clk vref_we vref_re we re ce ce gate gate casg casg buf buf out cmp cmp_en fast
+ t5 t4 t3 t2 t1 t0 ib_mir ib_mir we tousca_core_split
xcell we re ce tousca_cell rct_we=650k
cload_out out 0 30p
cload_buf buf 0 30p

* The tone sits on one meter source at a time. For the rest of the channel
* the tone goes on VDD and the buffer's meter takes it off again.
.control
op
let rout = (v(buf) - v(out))/@r.xdut.xrout1.rbody[i]
set rout = "$&rout"
echo "rout_ohm = $rout"
set max_na = _max_na
set peak_khz = _peak_khz
set at_31k = _31k_na
set at_100k = _100k_na
set at_316k = _316k_na
set at_1meg = _1meg_na
set blocks = ( bias ctrl we mirror mirror_core buffer dac cmp inv_en inv_fast others )
* ngspice compares words in an if as numbers, so the last block is found by
* its place in the list. The place is a variable, because each ac run starts
* a new plot without the vectors of the last one.
set place = 0
foreach block $blocks
  let next = $place + 1
  set place = "$&next"
  if $place eq 11
    alter vdd acmag=20m
    alter v.xdut.vsupply_buffer acmag=20m
  else
    alter v.xdut.vsupply_$block acmag=20m
  end
  ac dec 10 10 10meg
  let current = 1e9*abs(v(buf) - v(out))/$rout
  let largest = vecmax(current)
  let peak_index = 0
  let index = 0
  while index lt length(current)
    if current[index] ge largest
      let peak_index = index
    end
    let index = index + 1
  end
  let peak = 1e-3*real(frequency[peak_index])
  let i31k = current[35]
  let i100k = current[40]
  let i316k = current[45]
  let i1meg = current[50]
  echo "$block$max_na = $&largest"
  echo "$block$peak_khz = $&peak"
  echo "$block$at_31k = $&i31k"
  echo "$block$at_100k = $&i100k"
  echo "$block$at_316k = $&i316k"
  echo "$block$at_1meg = $&i1meg"
  if $place eq 11
    alter vdd acmag=0
    alter v.xdut.vsupply_buffer acmag=0
  else
    alter v.xdut.vsupply_$block acmag=0
  end
end
.endc
.end
