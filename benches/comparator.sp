TOUSCA comparator: trip point of BUF - OUT at 1.3 V from a strobed ramp, and preamplifier settling after CMP_EN

.include build/stdcells.spice
.include circuits/tousca_bias.spice

vdd vdd 0 {vdd}

* logic inputs from kit cells: EN at 1 us, CMP_EN on the falling clock edge at
* 20 us as the search logic raises it, CLK with a kit buffer's sharp edge
ven en_s 0 pwl(0 0 1u 0 1.02u {vdd})
xbuf_en en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xinv_en en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_2
vcmp_en cmp_en_s 0 pwl(0 0 20u 0 20.02u {vdd})
xbuf_cmp_en cmp_en_s 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
vclk clk_s 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
xbuf_clk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* unused bias outputs sink from the supply
xbias vdd 0 en enb vdd vdd vdd ib_cmp vdd vdd tousca_bias
* the comparator on its own supply source, to read its current
vddc vddc 0 {vdd}
xcmp vddc 0 en enb cmp_en clk ib_cmp buf out cmp tousca_comparator
ccmp cmp 0 5f

* BUF stiff at 1.3 V. OUT through the 200 kOhm readout: held 6 mV above BUF
* until 60 us, then ramped to 6 mV below it over 150 strobes (80 uV a strobe).
vbuf buf_s 0 1.3
rbuf buf_s buf 1k
cbuf buf 0 30p
vout out_s 0 pwl(0 1.306 60u 1.306 1560u 1.294)
rout out_s out 200k
cout out 0 30p

.control
save v(buf) v(out) v(cmp) v(xcmp.pm) v(xcmp.pp) i(vddc) v(vddc)
tran 50n 1560u
let input = v(buf) - v(out)
let preamp = v(xcmp.pm) - v(xcmp.pp)

* Preamplifier settling. OUT itself is kicked when the pair turns on and
* recovers through 200 kOhm and 30 pF, so the preamplifier output is taken
* against its input, with the gain and offset fitted just before two later
* strobes. The settling time is the last exit from a 100 uV band, referred to
* the input, between CMP_EN rising at 20 us and the first strobe at 25 us.
* The error left at the first strobe is mostly the preamplifier's 0.33 us lag
* behind OUT, which is still recovering from the kick.
let failed = 0
let out_1 = 1e3
let in_1 = 1e3
let out_2 = 1e3
let in_2 = 1e3
meas tran out_1 find preamp at=54.9u
meas tran in_1 find input at=54.9u
meas tran out_2 find preamp at=294.9u
meas tran in_2 find input at=294.9u
if out_1 eq 1e3
  let failed = 1
end
if out_2 eq 1e3
  let failed = 1
end
let gain = (out_2 - out_1)/(in_2 - in_1)
let preamp_offset = in_1 - out_1/gain
let band = abs(preamp/gain + preamp_offset - input)
let t_settle = 1
meas tran t_settle when band=100e-6 fall=last from=20.1u to=24.9u
let settle_us = 1e6*(t_settle - 20u)
if t_settle eq 1
  let settle_us = 1e3
end
let band_at_strobe = 1
meas tran band_at_strobe find band at=24.9u
let band_uv = 1e6*band_at_strobe
let preamp_offset_mv = 1e3*preamp_offset
echo "preamp_gain = $&gain"
echo "preamp_offset_mv = $&preamp_offset_mv"
echo "preamp_settle_us = $&settle_us"
echo "preamp_error_at_first_strobe_uv = $&band_uv"

* strobes over the ramp; CMP read 4.5 us after each rising edge
let strobes = 150
let inputs = vector(strobes)
let decisions = vector(strobes)
let strobe = 0
while strobe lt strobes
  let edge = 65u + 10u*strobe
  let read = edge + 4.5u
  let at_edge = 1e3
  let decision = 1e3
  meas tran at_edge find input at=$&edge
  meas tran decision find v(cmp) at=$&read
  if at_edge eq 1e3
    let failed = 1
  end
  if decision eq 1e3
    let failed = 1
  end
  let inputs[strobe] = at_edge
  let decisions[strobe] = decision
  let strobe = strobe + 1
end

* The input rises strobe by strobe, so the trip lies between the input of the
* last low decision and the next, counted as in the model's fit: a stray
* decision near the trip moves it by one step only.
let half = 0.5*v(vddc)[length(time) - 1]
let lows = 0
let misordered = 0
let strobe = 0
while strobe lt strobes
  if decisions[strobe] lt half
    let lows = lows + 1
  end
  let strobe = strobe + 1
end
let strobe = 0
while strobe lt strobes
  if decisions[strobe] lt half
    if strobe ge lows
      let misordered = misordered + 1
    end
  end
  let strobe = strobe + 1
end
let trip_mv = 1e3
if lows gt 0
  if lows lt strobes
    let trip_mv = 1e3*(inputs[lows - 1] + inputs[lows])/2
  end
end
if failed ne 0
  let trip_mv = 1e3
  let settle_us = 1e3
end
let step_uv = 1e6*(inputs[strobes - 1] - inputs[0])/(strobes - 1)

* own supply with CMP_EN low and then high
meas tran idd_off avg i(vddc) from=10u to=19u
meas tran idd_on avg i(vddc) from=1000u to=1500u
let idd_off_na = -1e9*idd_off
let idd_on_ua = -1e6*idd_on
echo "idd_off_na = $&idd_off_na"
echo "idd_on_ua = $&idd_on_ua"
echo "trip_mv = $&trip_mv"
echo "misordered = $&misordered"
echo "step_uv = $&step_uv"
.endc
.end
