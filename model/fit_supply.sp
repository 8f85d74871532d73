TOUSCA model fit: supply coupling to the readout and to the cell at 1 uA, small signal

.include @HEADER@
.include @NETLIST@
.include @ROOT@/build/stdcells.spice
.include @ROOT@/build/tousca_core.spice
.include @ROOT@/circuits/tousca_top.spice
.include @ROOT@/benches/cell.inc

* a unit tone on the supply; EN and the set bit follow it as CMOS outputs would
vdd vdd 0 dc {vdd} ac 1
ven en vdd 0
vclk clk 0 0
.include @ROOT@/benches/references.inc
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
ac dec 1 1k 100k
let tone_readout = (v(buf) - v(out))/$rout
let tone_cell = v(we) - v(re)
let current_re = real(tone_readout[0])
let current_im = imag(tone_readout[0])
let potential_re = real(tone_cell[2])
let potential_im = imag(tone_cell[2])
echo "fit: supply_current_re = $&current_re"
echo "fit: supply_current_im = $&current_im"
echo "fit: supply_potential_re = $&potential_re"
echo "fit: supply_potential_im = $&potential_im"
.endc
.end
