StrongARM regeneration stepped over by the transient solver
===========================================================

With minimum-length latch devices the StrongARM decided in about 1 ns. The
channel transient takes steps of tens of nanoseconds, and from the balanced
state the solver stepped over the regeneration: the outputs sat at 0.9 V for
microseconds and then fell to whichever side the last step favoured. Decisions
were wrong for 20 mV inputs at ff_hot and for 5 mV at ss_cold.

A second cause was the NAND latch on the StrongARM outputs. Its input
capacitance depended on its state, so the two outputs carried different loads,
and their common dip towards 0.9 V could set and reset it at once.

Fix: a 4 um long tail, 1 um long latch devices, 100 fF on the input-pair drains
and 30 fF on the outputs stretch the decision to about 100 ns, which the solver
follows. Skewed inverters (switching near 0.5 V) buffer both outputs into a NOR
latch, so both sides see the same load and the common dip sets nothing. The
comparator bench then decided 0.5 mV steps correctly at tt, ss_cold and ff_hot.
