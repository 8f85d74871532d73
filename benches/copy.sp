TOUSCA copy gain, resistor current against cell current, from zero to 4 uA

.include build/stdcells.spice
.include build/tousca_core.spice
.include circuits/tousca_top.spice

.include benches/leaves.inc

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 0
.include benches/references.inc

.include benches/held_logic.inc

xdut vdd 0 en clk vref_we vref_re we re ce out buf cmp cmp_en fast t5 t4 t3 t2 t1 t0 tousca_top
cload_out out 0 30p
cload_buf buf 0 30p

* cell, its WE charge transfer stepped through the four points
vwe_meter we we_cell 0
rs_we we_cell we_dl 1k
cdl_we we_dl sol 10n
rct_we we_dl sol 1e12
rs_re re re_dl 1k
cdl_re re_dl sol 10n
rct_re re_dl sol 100meg
rs_ce ce ce_dl 1k
cdl_ce ce_dl sol 10n
rct_ce ce_dl sol 10k

.control
set points = ( 1e12 6.5meg 650k 162k )
set index = 0
foreach value $points
  alter rct_we resistance = $value
  op
  let ir = @r.xdut.xcore.xrout1.rbody[i]
  let icell = i(vwe_meter)
  set ir_$index = "$&ir"
  set icell_$index = "$&icell"
  * the regulated cascode holds the copy's drain at WE, so that MP_COPY
  * and MP_PASS see the same drain voltage
  let tracking = 1e3*(v(xdut.xcore.cd) - v(we))
  echo "drain_tracking_mv = $&tracking"
  print v(out) v(buf) v(we)
  let index = $index + 1
  set index = "$&index"
end
let ir0 = $ir_0
let icell0 = $icell_0
let err1 = 100*(($ir_1 - ir0)/($icell_1 - icell0) - 1)
let err2 = 100*(($ir_2 - ir0)/($icell_2 - icell0) - 1)
let err3 = 100*(($ir_3 - ir0)/($icell_3 - icell0) - 1)
echo "gain_error_100n_pct = $&err1"
echo "gain_error_pct = $&err1"
echo "gain_error_pct = $&err2"
echo "gain_error_pct = $&err3"
.endc
.end
