TOUSCA model fit: comparator trip point, OUT ramped down past BUF and back at 100 kHz strobes

.include @HEADER@
.include @NETLIST@
.include @ROOT@/build/stdcells.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 5u 5n 5n 5u 10u)
xbuf_en en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xinv_en en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_2
xbuf_clk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbuf_cmp_en en_s 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2

* unused bias outputs sink from the supply
xbias vdd 0 en enb vdd vdd vdd ib_cmp vdd vdd tousca_bias
xcmp vdd 0 en enb cmp_en clk ib_cmp buf out cmp tousca_comparator
ccmp cmp 0 5f

* BUF stiff at 1.3 V; OUT through the 200 kOhm readout from a slow ramp,
* 6 mV over 64 strobes each way, which is about 94 uV a strobe. The strobe
* runs from a kit buffer, so it has the sharpest edge the chip can give it.
vbuf buf_s 0 1.3
rbuf buf_s buf 1k
cbuf buf 0 30p
vout out_s 0 pwl(0 1.303 20u 1.303 660u 1.297 1300u 1.303)
rout out_s out 200k
cout out 0 30p

.control
tran 50n 1300u
let input = v(buf) - v(out)
let strobe = 2
while strobe lt 128
  let edge = 5u + 10u*strobe
  let read = edge + 4u
  meas tran at_edge find input at=$&edge
  meas tran decision find v(cmp) at=$&read
  echo "fit: strobe_input_$&strobe = $&at_edge"
  echo "fit: strobe_cmp_$&strobe = $&decision"
  let strobe = strobe + 1
end
.endc
.end
