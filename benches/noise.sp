TOUSCA input-referred noise at 1 uA, 1 Hz to 1 kHz, a .noise estimate

.include build/stdcells.spice
.include build/tousca_core.spice
.include circuits/tousca_top.spice
.include benches/cell.inc

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 0
vref_we_src vref_we_s 0 dc 1.3 ac 1
rref_we vref_we_s vref_we 10k
vref_re_src vref_re_s 0 0.65
rref_re vref_re_s vref_re 10k

vcmp_en cmp_en 0 0
vfast fast 0 0
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xdut vdd 0 en clk vref_we vref_re we re ce out buf cmp cmp_en fast t5 t4 t3 t2 t1 t0 tousca_top
xcell we re ce tousca_cell rct_we={rct_we}
cload_out out 0 30p
cload_buf buf 0 30p

* The readout is the voltage across the resistor, so its noise over the
* resistor's own value is the output current noise. The channel's current
* gain is within a few percent of one, so that is taken as input-referred.
* The kit's res_high_po model is marked noiseless, so the resistors add none.
.control
op
let rout = (v(buf) - v(out))/@r.xdut.xcore.xrout1.rbody[i]
set rout = "$&rout"
noise v(buf, out) vref_we_src dec 20 1 1k
setplot noise2
let irn = 1e12*onoise_total/$rout
echo "irn_pa = $&irn"
.endc
.end
