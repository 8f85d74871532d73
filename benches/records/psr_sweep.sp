TOUSCA supply rejection record: 20 mV on the supply from 10 Hz to 1 MHz at 1 uA

.include build/stdcells.spice
.include build/tousca_core.spice
.include circuits/tousca_top.spice
.include benches/cell.inc

vdd vdd 0 dc {vdd} ac 20m
ven en vdd 0
vclk clk 0 0
.include benches/references.inc
vcmp_en cmp_en 0 0
vfast fast 0 0
vt5 t5 vdd 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xdut vdd 0 en clk vref_we vref_re we re ce out buf cmp cmp_en fast t5 t4 t3 t2 t1 t0 tousca_top
xcell we re ce tousca_cell rct_we=650k
cload_out out 0 30p
cload_buf buf 0 30p

.control
op
let rout = (v(buf) - v(out))/@r.xdut.xcore.xrout1.rbody[i]
set rout = "$&rout"
ac dec 5 10 1meg
let tone_na = 1e9*abs(v(buf) - v(out))/$rout
let cell_mv = 1e3*abs(v(we) - v(re))
let index = 0
while index lt length(frequency)
  let f = real(frequency[index])
  let current = tone_na[index]
  let potential = cell_mv[index]
  echo "point $&f $&current $&potential"
  let index = index + 1
end
let count = length(frequency)
echo "points = $&count"
.endc
.end
