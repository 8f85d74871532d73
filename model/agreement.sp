TOUSCA channel model over a list of cell currents, code 32

.control
pre_osdi @OSDI@
.endc

.param vdd=@VDD@
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 0
.include @ROOT@/benches/references.inc
.include @ROOT@/benches/held_logic.inc

nchannel vdd 0 en clk vref_we vref_re we re ce out buf cmp cmp_en fast t5 t4 t3 t2 t1 t0 channel
.model channel tousca_channel @PARAMETERS@
cload_out out 0 30p
cload_buf buf 0 30p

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
set points = ( @POINTS@ )
set index = 0
foreach value $points
  alter rct_we resistance = $value
  op
  let cell = i(vwe_meter)
  let readout = v(buf) - v(out)
  let error = v(we) - v(re) - 0.65
  echo "fit: cell_$index = $&cell"
  echo "fit: readout_$index = $&readout"
  echo "fit: error_$index = $&error"
  let index = $index + 1
  set index = "$&index"
end
.endc
.end
