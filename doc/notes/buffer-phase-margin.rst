Buffer phase margin with 30 pF on BUF
=====================================

An early buffer cut had 29 degrees of phase margin at zero load current with
30 pF on BUF. The output pole of the PMOS output stage, carried by only 2 uA of
sink current, sat too close to the crossover.

Fix: the output sink was raised to 4 uA, the Miller capacitor set for about
250 kHz of crossover, and a 20 kOhm res_high_po placed in series with it to
cancel the right-half-plane zero. A 40 to 100 kOhm resistor was also tried and
gave a resonance near 60 MHz with a 5.7 dB gain margin at ss_cold, so 20 kOhm
was kept. The block bench then gave 55 to 77 degrees at every corner.
