TOUSCA trim DAC, current into OUT held at 1.3 V over the 64 codes

.include build/stdcells.spice
.include circuits/tousca_bias.spice
.include circuits/tousca_mirror.spice

vdd vdd 0 {vdd}
* the DAC's own supply, metered
vdd_dac vdd vdd_dac 0

ven en_s 0 {vdd}
xbuf_en en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xinv_en en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_2

* unused bias outputs sink from the supply
xbias vdd 0 en enb vdd vdd vdd vdd ib_mir ib_dac tousca_bias
xmirror vdd 0 en enb 0 ib_mir we we vbc casg tousca_mirror
vwe we 0 1.3

vt5 t5_s 0 0
vt4 t4_s 0 0
vt3 t3_s 0 0
vt2 t2_s 0 0
vt1 t1_s 0 0
vt0 t0_s 0 0
xbuf5 t5_s 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_2
xbuf4 t4_s 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
xbuf3 t3_s 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xbuf2 t2_s 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbuf1 t1_s 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbuf0 t0_s 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2

xdut vdd_dac 0 en enb ib_dac ib_mir t5 t4 t3 t2 t1 t0 out tousca_trim_dac
vout out 0 1.3

.control
set currents = ( )
op
let supply = v(vdd)
set level = "$&supply"
let code = 0
while code < 64
  set index = "$&code"
  let bit = 0
  let rest = code
  while bit < 6
    let drive = (rest - 2*floor(rest/2))*$level
    set which = "$&bit"
    alter vt$which dc = $&drive
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  * a failed op leaves no vector behind, so the lines below stop the run
  destroy all
  op
  let dac = i(vout)
  set currents = ( $currents $&dac )
  if $index = 32
    let ik = i(vwe)
    let idd = i(vdd_dac)
    set ik = "$&ik"
    set idd = "$&idd"
  end
  let code = $index + 1
end

let dac = vector(64)
let code = 0
foreach value $currents
  let dac[code] = $value
  let code = code + 1
end
if code <> 64
  echo "worst_step_lsb = failed, $&code operating points"
  quit 1
end
let span = dac[63] - dac[0]
let lsb = span/63
let worst = 0
let where = 0
let code = 0
while code < 63
  let dnl = (dac[code+1] - dac[code])/lsb - 1
  if abs(dnl) > abs(worst)
    let worst = dnl
    let where = code
  end
  let code = code + 1
end
let span_na = 1e9*span
let lsb_na = 1e9*lsb
let zero_na = 1e9*(dac[32] + $ik)
let ik_na = -1e9*$ik
let idd_na = 1e9*$idd
echo "worst_step_lsb = $&worst"
echo "worst_step_code = $&where"
echo "span_na = $&span_na"
echo "lsb_na = $&lsb_na"
echo "code32_net_na = $&zero_na"
echo "ik_na = $&ik_na"
echo "idd_na = $&idd_na"
.endc
.end
