TOUSCA model fit: the channel at code 32 over four cell currents, then each trim bit at zero current

.include @HEADER@
.include @NETLIST@
.include @ROOT@/build/stdcells.spice
.include @ROOT@/build/tousca_core.spice
.include @ROOT@/circuits/tousca_top.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 0
.include @ROOT@/benches/references.inc
.include @ROOT@/benches/held_logic.inc

xdut vdd 0 en clk vref_we vref_re we re ce out buf cmp cmp_en fast t5 t4 t3 t2 t1 t0 tousca_top
cload_out out 0 30p
cload_buf buf 0 30p

* cell, with its WE charge transfer stepped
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
  let resistor = @r.xdut.xcore.xrout1.rbody[i]
  let cell = i(vwe_meter)
  let readout = v(buf) - v(out)
  let error = v(we) - v(re) - 0.65
  echo "fit: cell_$index = $&cell"
  echo "fit: resistor_$index = $&resistor"
  echo "fit: readout_$index = $&readout"
  echo "fit: error_$index = $&error"
  let index = $index + 1
  set index = "$&index"
end

* trim bits one at a time at zero current, from code 32
alter rct_we resistance = 1e12
foreach bit 0 1 2 3 4
  alter vt$bit dc = @VDD@
  op
  let resistor = @r.xdut.xcore.xrout1.rbody[i]
  echo "fit: trim_bit_$bit = $&resistor"
  alter vt$bit dc = 0
end
alter vt5 dc = 0
op
let resistor = @r.xdut.xcore.xrout1.rbody[i]
echo "fit: trim_bit_5 = $&resistor"
.endc
.end
