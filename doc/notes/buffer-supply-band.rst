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

| Attempt | band_max_na | Buffer's share | buffer_pm_deg | Buffer current |
|---|---|---|---|---|
| before | 94.9 nA at 316 kHz | 93.5 nA at 316 kHz | 58.6 deg | 11.0 uA |
| 1, gate capacitor to VDD only | 36.2 nA at 251 kHz | not run | 2.2 deg | not run |
| 2, compensation through a cascode | 10.3 nA at 39.8 kHz | 4.1 nA at 794 kHz | 81.4 deg | 11.0 uA |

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

| Corner | band_max_na | Buffer's share | buffer_pm_deg (lowest) | tone_1k_na |
|---|---|---|---|---|
| tt | 10.3 nA at 39.8 kHz | 4.1 nA at 794 kHz | 81.4 deg | 0.17 nA |
| ss_cold | 9.0 nA at 31.6 kHz | 6.2 nA at 794 kHz | 85.4 deg | 0.19 nA |
| ff_hot | 10.9 nA at 39.8 kHz | 4.4 nA at 1 MHz | 79.1 deg | 0.09 nA |

At ss_cold the rest of the channel gives 12.2 nA at 794 kHz on its own, more
than the whole channel's peak, because the two parts partly cancel there. The
sweep was not yet read with BUF and OUT apart at ss_cold and ff_hot, and the
buffer's current was taken at tt only, and the standby bench was not run.

Note that the phase margin is not the whole story for this loop. A sweep of
the loops bench's loop gain at tt and 650 kOhm gave a gain of -6.3 dB where
the phase reaches -180 degrees (1.12 MHz), which is a small gain margin. The
gain falls only about 3 dB from the crossover (294 kHz) to twice the
crossover, which is the loops bench's peak_beyond_db of about -3 dB.
Raising the cascode's transconductance or trimming the gate capacitor is
the next step. The drawn and extracted buffer was not run.
