Buffer loop with its gate capacitor to VDD
==========================================

To keep the gate of xout following VDD above the loop's bandwidth, the Miller
capacitor and its zero resistor were replaced by a 6.4 pF capacitor from that
gate to VDD. The buffer's loop then fell to 2.2 degrees at tt (loops bench,
schematic) with its crossover at 253 kHz.

Cause: with no Miller path the output node is not held by the output device's
transconductance. It keeps the drain resistances of xout and the sink against
30 pF, so its pole sits at a few hundred hertz, and with the gate's pole the
loop has two poles far below the crossover.

Fix: the Miller capacitor is kept and returned through an NMOS cascode above
the input device, and the gate carries a smaller capacitor to VDD (Buffer
supply rejection across the band, attempt 2).
