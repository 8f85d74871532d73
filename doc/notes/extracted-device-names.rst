Extracted leaves lose their device names
========================================

The start-up bench run at tt on the bias generator's own configuration, with
the drawn bias extracted, gave no value for startup.final_bias_ua or
startup.settle_us. The deck read the bias current from the drain current of
xo5, and Magic's extraction names its devices X0, X1 and so on, so the probe
found no vector. The channel bench read I_K from xmn_ik and xmn_boost in the
copy support in the same way, and the potential bench printed the bias from
xo5.

Fix: tousca_core brings the two nets out as pairs, as it does for the loops.
IB_MIR (the bias generator's 1 uA output) and IB_MIR_LOAD (the copy support's
bias input and the DAC's pedestal gate) carry the bias current, and WE_SINK
(the copy support's WE pin) carries I_K with its FAST boost. tousca_top joins
both pairs, and the channel, start-up and potential decks instantiate the core
with a zero-volt meter in each pair.

A meter also carries the capacitive currents that a drain-current probe left
out, which showed in two ways. In the start-up run the trapezoidal rule left
the metered bias current ringing by about 3% from one time step to the next
after the ramp, so the settling time ran to the end of the run (300 us at tt
with a 1 us ramp); the deck now integrates with Gear's rule, which gave
1.49 us. In the channel run EN's edge coupled about 55 uA for under a
nanosecond through the gates on WE into the I_K meter, which read as a pass
current of 58 uA; the peak window now opens 50 ns after the edge.
