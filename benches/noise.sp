TOUSCA input-referred noise at 1 uA, 1 Hz to 1 kHz, a .noise estimate

.include build/stdcells.spice
.include build/tousca_core.spice
.include circuits/tousca_top.spice
.include benches/cell.inc

vdd vdd 0 dc {vdd} ac 1
ven en 0 {vdd}
vclk clk 0 0
.include benches/references.inc

.include benches/held_logic.inc

xdut vdd 0 en clk vref_we vref_re we re ce out buf cmp cmp_en fast t5 t4 t3 t2 t1 t0 tousca_top
xcell we re ce tousca_cell rct_we={rct_we}
cload_out out 0 30p
cload_buf buf 0 30p

* The readout is the voltage across the resistor, so its noise over the
* resistor's own value is the output current noise. The channel's current
* gain is within a few percent of one, so that is taken as input-referred.
* The resistors are noisy here. The kit's res_high_po body is an ordinary resistor
* and gives its 4kT/R in .noise (the isnoisy flag in its file sits in a model
* that is commented out), so the readout resistor's own 9 pA rms is included.
.control
op
let rout = (v(buf) - v(out))/@r.xdut.xcore.xrout1.rbody[i]
set rout = "$&rout"
noise v(buf, out) vdd dec 20 1 1k
setplot noise2
let irn = 1e12*onoise_total/$rout
echo "irn_pa = $&irn"
.endc
.end
