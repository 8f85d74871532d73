CE loop margin lower in the channel than in the block bench
===========================================================

The control amplifier had 57 degrees or more of phase margin in its block bench,
where WE was fed by an ideal current source. In the loops bench on the whole
channel, with the real WE loop, the wire loads and the cell short on CE, the
open-WE case crossed over at 3.7 MHz (tt) to 4.6 MHz (ff_hot) with 42 and 31
degrees.

Fix: the Miller capacitor went from 1.6 to 2.2 pF and the series res_high_po
from about 10 to 30 kOhm. The zero near 3 MHz lifts the phase at crossover, and
the loops bench then gave 66 degrees or more at every corner and cell current.
The loop gain stays at least 5 dB below 0 dB from twice the crossover up to
100 MHz. A 40 kOhm resistor was also tried and pushed the crossover to 8 MHz with
41 degrees at ff_hot.
