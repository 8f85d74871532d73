Comparator decisions with a sharp strobe edge
=============================================

The model's fit runs the comparator alone, with CLK from a kit buffer
(sky130_fd_sc_hd__buf_2, an edge well under a nanosecond) and OUT ramped
through 200 kOhm past BUF. At tt the StrongARM then decided inputs of up to
about 3 mV the wrong way: CMP read high with OUT 1 and 2 mV above BUF and low
with OUT 1.5 mV below it, while 5 mV and 20 mV came out right. With the
channel benches' clock (20 ns edges through 1 kOhm) the same comparator
decided every input of 0.5 mV and more correctly. The strobe inverter was
minimum length, so its edge followed CLK's, and a fast enough edge upset the
start of regeneration more than the preamplifier's 4 to 8 mV of output did.
A microcontroller's clock can arrive with such an edge.

Fix: the strobe inverter is now long (PMOS 0.42/2, NMOS 0.42/4), so the strobe
edge is set by the comparator and not by CLK. With the buffered clock the
decisions then came out right at every step of 94 uV down to the trip, apart
from a few single strobes within about 1 mV of it (-0.1 mV trip at tt). Those
runs used the schematic at tt with a 50 ns step limit; a 0.2 us limit gave
wrong decisions of its own, so every comparator transient keeps 50 ns.
