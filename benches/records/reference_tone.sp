TOUSCA reference ripple record: 1 mV at 1 kHz on VREF_WE, on VREF_RE and on both, at 1 uA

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
xcell we re ce tousca_cell rct_we=650k
cload_out out 0 30p
cload_buf buf 0 30p

* Each tone is 1 mV, so the printed currents are in nA per mV of ripple.
.control
op
let rout = (v(buf) - v(out))/@r.xdut.xcore.xrout1.rbody[i]
set rout = "$&rout"
echo "rout_ohm = $rout"

* VREF_WE alone: moves the cell potential and the buffer together
alter vref_we_src acmag=1m
ac lin 1 1k 1k
let current = 1e9*abs(v(buf) - v(out))/$rout
echo "we_only_na_per_mv = $&current"

* VREF_RE alone: the cell potential only
alter vref_we_src acmag=0
alter vref_re_src acmag=1m
ac lin 1 1k 1k
let current = 1e9*abs(v(buf) - v(out))/$rout
echo "re_only_na_per_mv = $&current"

* both in phase, as from a shared reference
alter vref_we_src acmag=1m
ac lin 1 1k 1k
let current = 1e9*abs(v(buf) - v(out))/$rout
echo "common_na_per_mv = $&current"
.endc
.end
