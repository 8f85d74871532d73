# tousca_sar at 100 kHz
create_clock -name clk -period 10000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The comparator strobes on the rising edge and its latch settles well within
# the first microsecond. The registers read CMP on the falling edge.
set_input_delay -clock clk -max 1000 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

# The trim DAC and the comparator enable must settle before the next strobe.
set outputs [get_ports {fast cmp_en done trim[*]}]
set_output_delay -clock clk -max 1000 $outputs
set_output_delay -clock clk -min 0 $outputs

# EN is asynchronous. It clears en_sync directly and its release is retimed
# there, so its recovery is bounded by a plain delay and its removal is not
# checked. The clock on the port only bounds the path to FAST.
set_input_delay -clock clk 0 [get_ports en]
set_max_delay 20 -ignore_clock_latency -from [get_ports en] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports en]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
