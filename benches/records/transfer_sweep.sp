TOUSCA transfer record: resistor current against cell current, 10 nA to 4 uA, code 32

.include build/stdcells.spice
.include build/tousca_core.spice
.include circuits/tousca_top.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 0
.include benches/references.inc
.include benches/held_logic.inc

xdut vdd 0 en clk vref_we vref_re we re ce out buf cmp cmp_en fast t5 t4 t3 t2 t1 t0 tousca_top
cload_out out 0 30p
cload_buf buf 0 30p

* cell, its WE charge transfer stepped from open to 4 uA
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
foreach value 1e12 65meg 32.5meg 13meg 6.5meg 3.25meg 1.3meg 650k 325k 162k
  alter rct_we resistance = $value
  op
  let resistor = @r.xdut.xcore.xrout1.rbody[i]
  let cell = i(vwe_meter)
  let readout = v(buf) - v(out)
  echo "point $&cell $&resistor $&readout"
end
echo "points = 10"
.endc
.end
