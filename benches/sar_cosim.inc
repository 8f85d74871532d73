* search logic in d_cosim (model sar, given by the deck because signoff fills in
* $ROOT there), its outputs through the kit's buffers into the channel
.model to_digital adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n
abridge_in [cmp en clk] [d_cmp d_en d_clk] to_digital
asar [d_cmp d_en d_clk] [d_fast d_cmp_en d_done d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] sar
abridge_out [d_fast d_cmp_en d_done d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [a_fast a_cmp_en done a_t5 a_t4 a_t3 a_t2 a_t1 a_t0] to_analog
xbuf_fast a_fast 0 0 vdd vdd fast sky130_fd_sc_hd__buf_2
xbuf_cmp_en a_cmp_en 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbuf_t5 a_t5 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_2
xbuf_t4 a_t4 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
xbuf_t3 a_t3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xbuf_t2 a_t2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbuf_t1 a_t1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbuf_t0 a_t0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
