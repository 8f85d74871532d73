TOUSCA cell potential error, untrimmed, at one cell current

.include build/stdcells.spice
.include build/tousca_core.spice
.include benches/leaves.inc
.include benches/cell.inc

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 0
.include benches/references.inc

.include benches/held_logic.inc

* the core's pairs joined as in tousca_top, with the copy support's bias metered
xdut vdd 0 en clk vref_we vref_re we re ce ce gate gate casg casg buf buf out cmp cmp_en fast
+ t5 t4 t3 t2 t1 t0 ib_mir ib_mir_load we tousca_core
vmeter_bias ib_mir_load ib_mir 0
xcell we re ce tousca_cell rct_we={rct_we}
cload_out out 0 30p
cload_buf buf 0 30p

.control
op
let error = 1000*(v(we) - v(re) - 0.65)
let bias = 1e6*i(vmeter_bias)
echo "bias_ua = $&bias"
print v(we) v(re) v(ce) v(out) v(buf) v(gate)
echo "error_mv = $&error"
.endc
.end
