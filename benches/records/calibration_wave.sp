TOUSCA calibration record: the channel bench's run, written out for the datasheet

.include benches/channel_circuit.inc
.model sar d_cosim simulation="$ROOT/build/logic/tousca_sar_cosim.so"

.control
save v(out) v(buf) v(we) v(re) v(fast) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) i(vwe_meter)
tran 50n 1570u
let readout_mv = 1e3*(v(buf) - v(out))
let cell_mv = 1e3*(v(we) - v(re))
let code = 32*(v(t5) gt 0.9) + 16*(v(t4) gt 0.9) + 8*(v(t3) gt 0.9) + 4*(v(t2) gt 0.9) + 2*(v(t1) gt 0.9) + (v(t0) gt 0.9)
let cell_na = 1e9*i(vwe_meter)
set wr_singlescale
set wr_vecnames
wrdata calibration.dat readout_mv cell_mv code v(fast) v(done) cell_na
let points = length(time)
echo "points = $&points"
.endc
.end
