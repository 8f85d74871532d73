Supply band through the bias lines
==================================

Once the copy support, the bias and the WE amplifier were drawn, the channel's
supply band row read 13.5 nA at 794 kHz at tt, 14.5 nA at 794 kHz at ss_cold
and 12.9 nA at 1 MHz at ff_hot (psr bench, every leaf extracted), against
10 nA. The buffer's own share was 4.5 nA (see Buffer supply rejection across
the band), so the new peak came from elsewhere.

Where it came from
------------------

The supply split of the band (record psr_band_split, tt, every leaf
extracted) put the tone on one block's supply at a time. The bias alone gave
14.3 nA at 1 MHz and 7.7 nA at 316 kHz, rising with frequency; the control
amplifier alone gave its 17.3 nA at 31.6 kHz, which partly cancels against
the other blocks there (everything but the buffer together: 6.4 nA at
31.6 kHz).

To find the bias line that carries it, a scratch copy of that run (not kept)
gave one output line at a time to a second bias on the quiet supply, with the
tone on the first bias only. At 1 MHz the bias alone read 14.3 nA; with the
buffer's tail current (IB_BUF) moved it read 5.0 nA, with the control
amplifier's (IB_CTRL) moved 9.7 nA, with any other line moved 14.3 nA, and
with all six moved nothing. So the ripple rides on the sinks' shared gate
line nl into the buffer's and the control amplifier's tails.

The diode node nl picks the supply up through capacitance to pg, which
follows VDD through the PMOS mirror: the drain capacitance of the eight xn2
fingers, and in the drawing about 22 fF of wiring between pg and nl and
19 fF between pg and ns. With the bias cell's extracted capacitances removed
in the same scratch copy, the bias alone still gave 9.5 nA at 1 MHz, so the
drawing added about a third and the devices the rest. Holding the cascode
gate vc with 10 pF changed nothing.

Fix
---

The six output sinks now take their gate from nl through a filter, eight
res_high_po segments of w = 0.35 and l = 46 in series (374 kOhm at tt),
against the sinks' own gate capacitance of about 1.1 pF. No DC current flows
in it, so the bias currents do not move. The segments are drawn as a meander
beside the beta multiplier's resistor, and the sinks' gates take a metal3
track of their own (nlf) beside nl.

The value came from the same scratch copy with an ideal resistor in place of
the segments, the whole channel's band at each corner (psr bench, every other
leaf extracted):

.. csv-table::
   :header: "Filter", "tt", "ss_cold", "ff_hot"

   "none", "13.5 nA at 794 kHz", "14.5 nA at 794 kHz", "12.9 nA at 1 MHz"
   "250 kOhm", "6.3 nA", "5.7 nA", "7.4 nA"
   "350 kOhm", "6.2 nA", "5.1 nA", "7.2 nA"
   "500 kOhm", "6.1 nA", "4.7 nA", "7.0 nA"
   "1 MOhm", "5.8 nA", "4.1 nA", "6.6 nA"
   "2 MOhm", "5.6 nA", "4.0 nA", "6.4 nA"

Above about 250 kOhm the band is set by the control amplifier and the buffer,
so the drawn value sits where the resistor corners (slow high, fast low) keep
it on the flat part. The noise deck's estimate at tt and 650 kOhm was
231.38 pA without the filter and 231.38 and 231.39 pA with 1 and 2 MOhm
ideal resistors, so the resistor's own noise does not reach the readout in
the 1 Hz to 1 kHz band.

With the filter drawn
---------------------

From single-bench runs of the channel configuration with every leaf extracted:

.. csv-table::
   :header: "Figure", "Before", "After", "Run"

   "supply_band, tt", "13.5 nA at 794 kHz", "6.3 nA at 39.8 kHz", "psr bench"
   "supply_band, ss_cold", "14.5 nA at 794 kHz", "5.3 nA at 100 kHz", "psr bench"
   "supply_band, ff_hot", "12.9 nA at 1 MHz", "7.4 nA at 50.1 kHz", "psr bench"
   "bias alone, tt, 316 kHz", "7.7 nA", "5.9 nA", "record psr_band_split"
   "bias alone, tt, 1 MHz", "14.3 nA", "5.8 nA", "record psr_band_split"
   "bias_startup, ss_cold, 1 us ramp", "not run", "4.76 us", "startup bench"
   "bias_final_current, ss_cold", "not run", "0.675 uA", "startup bench"

The start-up bench was not run on the drawn bias without the filter outside
sign-off runs, whose logs were not kept; the README's results table gives
1.11 us and 0.68 uA from an earlier run with the bias still a schematic. The
filter's time constant, about 0.4 us, stays far inside the 100 us. The loops bench at tt gave the same margins as before (control loop
68.2 deg, WE loop 63.4 deg, cascode 72.4 deg, buffer 81.3 deg). The bias's own
configuration ends SIGNOFF PASS with the filter drawn; the cell is now
190.7 x 95.0 um (it was 168.2 x 94.0 um).
