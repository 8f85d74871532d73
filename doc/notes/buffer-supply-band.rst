Buffer supply rejection across the band
=======================================

The buffer is an NMOS pair on lvt PMOS mirror loads, driving the lvt PMOS
output device xout against a 4 uA NMOS sink. With the Miller capacitor from the
gate of xout to BUF, that gate is held to BUF above the loop's bandwidth. A
supply tone then changes the source-gate voltage of xout one for one, BUF
follows VDD through the output stage, and OUT stays where its 30 pF holds it.
The difference reads as current in the readout resistor. That set the old
peak: 94.9 nA at 316 kHz in the psr bench at tt (schematic, 1 uA), and 93.5 nA
at 316 kHz with the tone on the buffer's supply alone (record
psr_band_split, tt, schematic).

The figures below are from the schematic at tt unless a corner is named. The
band figure is band_max_na of the psr bench, the buffer's share is
buffer_max_na of the psr_band_split record, the margin is the lowest
buffer_pm_deg of the loops bench over its four cell resistances and the
current is buffer_ua of the supply_split record (4 uA in the cell).

.. csv-table::
   :header: "Attempt", "band_max_na", "Buffer's share", "buffer_pm_deg", "Buffer current"

   "before", "94.9 nA at 316 kHz", "93.5 nA at 316 kHz", "58.6 deg", "11.0 uA"
   "1, gate capacitor to VDD only", "36.2 nA at 251 kHz", "not run", "2.2 deg", "not run"
   "2, compensation through a cascode", "10.3 nA at 39.8 kHz", "4.1 nA at 794 kHz", "81.4 deg", "11.0 uA"

Attempt 1 moved the whole 6.4 pF to a capacitor from the gate of xout to VDD.
Without the Miller path the output node keeps the high resistance of xout and
the sink against 30 pF, so its pole sits far below the crossover and the loop
had two low poles (see Buffer loop with its gate capacitor to VDD).

Attempt 2 keeps the 4 pF Miller capacitor but returns it into the source of
an lvt NMOS cascode (xcas_p) above the input device, with a matching cascode
(xcas_n) on the mirror side. Both cascode gates sit on VIN, which leaves the
pair about 0.2 V. The gate of xout now carries only a 1 pF capacitor to VDD
and its own gate-source capacitance, so it follows VDD at high frequency,
while the current through the Miller capacitor still splits the poles. The
buffer's share now rises slowly towards the top of the band (4.1 nA at
794 kHz) and is set by the output impedance of xout and the cascode's source
pole near gm/C of about 600 kHz. The whole-channel peak is now the control
amplifier's cell current at 31.6 to 40 kHz (others_max_na 10.3 nA at
39.8 kHz), so a perfect buffer would leave it there.

Once the copy support, the bias and the WE amplifier were drawn, the row's
peak moved to 0.8 to 1 MHz and came from the bias lines. The third attempt on
the row, a filter on the bias sinks' gates, is in Supply band through the bias
lines.

.. csv-table::
   :header: "Corner", "band_max_na", "Buffer's share", "buffer_pm_deg (lowest)", "tone_1k_na"

   "tt", "10.3 nA at 39.8 kHz", "4.1 nA at 794 kHz", "81.4 deg", "0.17 nA"
   "ss_cold", "9.0 nA at 31.6 kHz", "6.2 nA at 794 kHz", "85.4 deg", "0.19 nA"
   "ff_hot", "10.9 nA at 39.8 kHz", "4.4 nA at 1 MHz", "79.1 deg", "0.09 nA"

At ss_cold the rest of the channel gives 12.2 nA at 794 kHz on its own, more
than the whole channel's peak, because the two parts partly cancel there. The
buffer's current was taken at tt only, and the standby bench was not run on
the new buffer outside the sign-off run.

BUF and OUT apart
-----------------

The whole sweep was read once with BUF and OUT apart, at ss_cold and ff_hot,
from 10 Hz to 10 MHz at 10 points a decade, for the old buffer and for
attempt 2 (both schematic, with the copy support, the bias and the WE
amplifier still schematics). The deck was the psr_sweep record with the
magnitudes of v(buf) and v(out) printed beside the current, run from a scratch
copy and not kept. The table gives the points that matter, with 20 mV on VDD.

.. csv-table::
   :header: "Buffer", "Corner", "Frequency", "Current", "BUF", "OUT"

   "old", "ss_cold", "316 kHz", "84.7 nA", "18.0 mV", "1.03 mV"
   "old", "ff_hot", "316 kHz", "103.5 nA", "18.1 mV", "1.32 mV"
   "attempt 2", "ss_cold", "31.6 kHz", "9.0 nA", "0.05 mV", "1.98 mV"
   "attempt 2", "ff_hot", "31.6 kHz", "10.2 nA", "0.03 mV", "1.85 mV"
   "attempt 2", "ss_cold", "1 MHz", "4.6 nA", "0.59 mV", "0.43 mV"
   "attempt 2", "ff_hot", "1 MHz", "5.2 nA", "0.62 mV", "0.39 mV"

The old peak was BUF itself: 18 mV of the 20 mV tone reached it at 316 kHz
while OUT moved about 1 mV. With attempt 2 BUF moves under 0.1 mV up to
100 kHz and about 0.6 mV at 1 MHz, and the peak is OUT moving about 2 mV at
31.6 kHz. That is the copy of a true cell current from the control
amplifier's supply path, which the readout reports as it should. Below about
10 kHz the new sweep reads somewhat more than the old one at ss_cold
(3.1 against 1.4 nA at 10 kHz), because the old BUF partly followed OUT there
and hid part of that cell current.

Note that the phase margin is not the whole story for this loop. Its gain
margin, read from the loops bench's loop gain where the phase reaches -180
degrees, is about 7 dB, and a margin of 10 dB or more is the aim. The gain
falls only about 3 dB from the crossover to twice the crossover, which is the
loops bench's peak_beyond_db of about -3 dB. This is still open.

A short search over the compensation did not reach 10 dB with the phase margin
kept. The figures are from the schematic at tt and 650 kOhm (loops bench, with
the loop gain also read at -180 degrees), with the other drawn leaves
extracted.

.. csv-table::
   :header: "Change", "buffer_pm_deg", "Gain margin", "At"

   "none", "84.8 deg", "7.0 dB", "1.02 MHz"
   "cascodes w = 8", "84.3 deg", "7.4 dB", "1.05 MHz"
   "cascodes w = 16", "83.8 deg", "7.6 dB", "1.06 MHz"
   "xgate 0.5 pF", "91.7 deg", "5.5 dB", "1.34 MHz"
   "xgate 2 pF", "70.7 deg", "8.4 dB", "770 kHz"
   "xgate 4 pF", "53.6 deg", "9.7 dB", "575 kHz"
   "xgate 3 pF, cascodes w = 16", "60.9 deg", "9.8 dB", "674 kHz"
   "xmiller 5 pF", "90.9 deg", "6.7 dB", "1.03 MHz"
   "xmiller 5 pF, xgate 3 pF", "72.7 deg", "9.2 dB", "657 kHz"
   "20 um res_high_po in series with xmiller", "87.9 deg", "6.3 dB", "997 kHz"

A larger gate capacitor trades phase margin for gain margin almost one for
one, and a wider cascode adds well under 1 dB. The gate capacitor between 2
and 3 pF with a wider cascode is the nearest, but neither its supply band nor
the other corners were run, so the circuit was left as attempt 2. Without a
change the margin is 6.9 dB at tt, 6.5 dB at ss_cold and 7.6 dB at ff_hot
(extracted buffer, same reading).

Drawn and extracted buffer
--------------------------

The buffer is drawn in layout/tousca_buffer.tcl. With its extraction (parasitics
"c") in signoff/tousca.toml, the psr and loops benches gave the following
figures (rct_we = 650 kOhm for psr, the lowest of the four cell resistances for
the margin, which is the buffer_amp_stability row of
signoff/tousca_buffer.toml).

.. csv-table::
   :header: "Corner", "band_max_na", "band_peak_khz", "tone_1k_na", "buffer_pm_deg (lowest)"

   "tt", "10.2 nA", "39.8 kHz", "0.17 nA", "81.3 deg"
   "ss_cold", "8.9 nA", "31.6 kHz", "0.19 nA", "85.0 deg"
   "ff_hot", "10.8 nA", "39.8 kHz", "0.09 nA", "79.0 deg"

The buffer's own share (psr_band_split, tt, extracted) is 4.6 nA at 794 kHz,
against 4.1 nA on the schematic.
