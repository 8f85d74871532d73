TOUSCA cell potential error, untrimmed, at one cell current

.include build/stdcells.spice
.include build/tousca_core.spice
.include circuits/tousca_top.spice
.include benches/leaves.inc
.include benches/cell.inc

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 0
.include benches/references.inc

.include benches/held_logic.inc

xdut vdd 0 en clk vref_we vref_re we re ce out buf cmp cmp_en fast t5 t4 t3 t2 t1 t0 tousca_top
xcell we re ce tousca_cell rct_we={rct_we}
cload_out out 0 30p
cload_buf buf 0 30p

.control
op
let error = 1000*(v(we) - v(re) - 0.65)
let bias = 1e6*@m.xdut.xcore.xbias.xo5.msky130_fd_pr__nfet_01v8[id]
echo "bias_ua = $&bias"
print v(we) v(re) v(ce) v(out) v(buf) v(xdut.gate)
echo "error_mv = $&error"
.endc
.end
