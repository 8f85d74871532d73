TOUSCA trimmed offset over temperature: static search at the corner, code held, read at -40 C and 85 C

.include build/stdcells.spice
.include build/tousca_core.spice
.include circuits/tousca_top.spice
.include benches/cell.inc

vdd vdd 0 {vdd}
ven en vdd 0
vclk clk 0 0
.include benches/references.inc
.include benches/held_logic.inc

xdut vdd 0 en clk vref_we vref_re we re ce out buf cmp cmp_en fast t5 t4 t3 t2 t1 t0 tousca_top
vwe_meter we we_cell 0
xcell we_cell re ce tousca_cell rct_we=1e12
cload_out out 0 30p
cload_buf buf 0 30p
.csparam supply = {vdd}

* The search is static: each bit is tried on an operating point and kept
* while OUT is below BUF, as the logic keeps it, but without the comparator,
* so its own offset is not in the code. The code is then held while the
* temperature moves.
.control
set bits = ( 5 4 3 2 1 0 )
set code = 0
alter vt5 dc = 0
foreach bit $bits
  alter vt$bit dc = $&supply
  op
  let weight = 2^$bit
  if v(out) lt v(buf)
    let next = $code + weight
    set code = "$&next"
  else
    alter vt$bit dc = 0
  end
end
echo "trim_code = $code"

op
let offset = 1e9*(@r.xdut.xcore.xrout1.rbody[i] - i(vwe_meter))
set offset_trim = "$&offset"
echo "offset_trim_na = $offset_trim"
option temp=-40
op
let offset = 1e9*(@r.xdut.xcore.xrout1.rbody[i] - i(vwe_meter))
let drift = offset - $offset_trim
echo "offset_cold_na = $&offset"
echo "drift_cold_na = $&drift"
option temp=85
op
let offset = 1e9*(@r.xdut.xcore.xrout1.rbody[i] - i(vwe_meter))
let drift = offset - $offset_trim
echo "offset_hot_na = $&offset"
echo "drift_hot_na = $&drift"
.endc
.end
