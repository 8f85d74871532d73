Extracted leaves lose their device names
========================================

The start-up bench run at tt on the bias generator's own configuration, with
the drawn bias extracted, gave no value for startup.final_bias_ua or
startup.settle_us. The deck reads the bias current from the drain current of
xo5, and Magic's extraction names its devices X0, X1 and so on, so the probe
finds no vector. The channel bench reads I_K from xmn_ik and xmn_boost in the
copy support in the same way.

Fix, not yet made: the decks must read these currents through a probe that
survives extraction, such as a zero-valued source on the net in the core
drawing. Until then the channel configuration simulates the bias and the copy
support from their schematics, and the bias generator's own row stays on the
pending list.
