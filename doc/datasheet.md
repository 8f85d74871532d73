# TOUSCA potentiostat and readout channel

TOUSCA holds a three-electrode electrochemical cell at 650 mV, working
electrode above reference, and returns the working-electrode current as a
voltage: BUF - OUT grows by 200 mV for each microamp into the cell, from 100 nA
to 4 uA as measured on the transistors. It runs from a 1.7 V to 1.9 V supply shared with a microcontroller,
draws 57.6 uA at 4 uA and about 50 nA at most with EN low (every corner and
mismatch sample), and trims its own zero-current offset at power-up in
0.84 ms. It is built in SKY130 with 1.8 V
devices only.

The working electrode (WE) is fed from VDD by the PMOS pass device MP_PASS at
1.3 V, and the control amplifier drives the counter electrode (CE) so that the
reference electrode (RE) sits at 0.65 V. A matched PMOS copy of MP_PASS, with
its drain held at the WE voltage by a regulated cascode, sends the same current
through an NMOS mirror into a 200 kOhm resistor from the 1.3 V buffer. At
power-up a successive-approximation search sets a 6-bit trim DAC at OUT so that
the readout is zero with the cell idle.

```
 VREF_RE --[ctrl_amp]--> CE ~~ cell ~~ RE (sensed)          WE-CE short while EN is low
 VREF_WE --[we_amp]--> GATE --+--> MP_PASS  VDD -> WE ~~ cell    (I_K sink at WE)
                              +--> MP_COPY  VDD -> MP_CAS -> NMOS LV-cascode mirror --> OUT
                        [cascode amp: copy drain = WE] --> gate of MP_CAS
 VREF_WE --[buffer]--> BUF --[200k res_high_po]--> OUT <--[trim DAC + pedestal cancel]
 OUT, BUF --[comparator]--> CMP --> [tousca_sar] --> TRIM[5:0], FAST, CMP_EN, DONE
```

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | shared with the microcontroller |
| EN | in | CMOS | low powers the channel down and shorts WE to CE; the rising edge starts calibration |
| CLK | in | CMOS, 100 kHz | comparator strobe and search clock |
| VREF_WE | in | 1.3 V | gates only |
| VREF_RE | in | 0.65 V | gates only |
| WE, RE, CE | analog | 0 to VDD | cell electrodes |
| OUT | analog out | 0.33 to 1.3 V | readout node, 30 pF at most |
| BUF | analog out | 1.3 V | far end of the readout resistor, 30 pF at most |
| TRIM[5:0], DONE | out | CMOS | trim code and calibration done |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.7 | 1.8 | 1.9 | V |
| Temperature | -40 | 27 | 85 | C |
| CLK frequency | | 100 | | kHz |
| VREF_WE, source resistance 10 kOhm or less | | 1.3 | | V |
| VREF_RE, source resistance 10 kOhm or less | | 0.65 | | V |
| Cell current into WE | 0 | | 4 | uA |
| Load on OUT and on BUF | | | 30 | pF |

The cell model behind every figure is a Randles cell with 1 kOhm solution
resistance and a 10 nF double layer at each electrode, 10 kOhm charge transfer
at CE and 162 kOhm (4 uA), 650 kOhm (1 uA), 6.5 MOhm (100 nA) or open at WE.

## Electrical characteristics

Min and max are over the three sign-off corners: tt (typical, 1.8 V, 27 C),
ss_cold (slow, 1.7 V, -40 C, high resistors and capacitors) and ff_hot (fast,
1.9 V, 85 C, low). Typ is tt. Rows marked mismatch give the spread over
signoff's fixed-seed mismatch samples at those corners. Every figure comes
from one CI run (`bash .ci/run` on a clean clone of commit 43dfbad). Every
leaf of the channel is drawn, and in that run each bench simulates their
extracted netlists (capacitance only) inside the channel, whose top level
(the readout resistor, the WE-CE switch, the enable inverters and the wiring
between leaves) is still a schematic with estimated wire loads ("extracted
leaves" in the table). The DAC's and the comparator's own rows come from
their own configurations, with the cell extracted on its own bench. Model
rows come from the model bench of the same run.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Readout gain (BUF - OUT over cell current) | R at the corner times copy gain | 177.8 | 198.6 | 216.3 | mV/uA | model fit |
| Copy gain error | 100 nA to 4 uA, against zero | -0.37 | -0.30 to -0.33 | -0.28 | % | extracted leaves |
| Copy gain error, mismatch | 100 nA, 3 sigma of 20 samples at tt | -3.11 | | 2.27 | % | extracted leaves |
| Copy drain against WE | open to 4 uA | -0.94 | -0.48 to 0.005 | 0.92 | mV | extracted leaves |
| Gain error after calibration | whole channel, 100 nA to 4 uA | -0.37 | -0.29 to -0.33 | -0.18 | % | extracted leaves |
| Cell potential error V(WE)-V(RE)-650 mV | open to 4 uA, untrimmed | -0.023 | 0.004 to 0.018 | 0.061 | mV | extracted leaves |
| Cell potential error, mismatch | 1 uA, mean and 3 sigma of 30 samples | -2.13 | | 2.10 | mV | extracted leaves |
| Offset before calibration | input-referred, code 32 | -6.85 | -5.20 | -2.92 | nA | extracted leaves |
| Offset before calibration, mismatch | 10 samples at tt | -15.0 | | 5.65 | nA | extracted leaves |
| Offset after calibration | input-referred | 0.38 | 2.11 | 2.11 | nA | extracted leaves |
| Offset after calibration, mismatch | 10 samples at tt | -5.36 | | 4.15 | nA | extracted leaves |
| Calibration time | DONE and OUT within 1 mV, from EN | 0.822 | 0.841 | 0.841 | ms | extracted leaves |
| Supply tone, input-referred | 20 mV at 1 kHz on VDD, 1 uA | 0.050 | 0.15 | 0.22 | nA peak | extracted leaves |
| Supply tone on the cell | 20 mV at 100 kHz on VDD, 1 uA | 0.011 | 0.014 | 0.018 | mV peak | extracted leaves |
| Supply tone, input-referred, whole band | 20 mV on VDD, largest from 10 Hz to 10 MHz, 1 uA | 5.25 | 6.33 | 7.41 | nA peak | extracted leaves |
| Supply current | 4 uA, calibrated | | 57.6 | | uA | extracted leaves |
| Supply current with EN low | from a transient | 0.41 | 0.66 | 46.6 | nA | extracted leaves |
| Supply current with EN low, mismatch | 10 samples a corner | 0.41 | | 50.0 | nA | extracted leaves |
| Input-referred noise | 1 uA, 1 Hz to 1 kHz, .noise estimate | 228 | 231 | 240 | pA rms | extracted leaves |
| CE loop phase margin | open to 4 uA | 64.9 | | 85.3 | deg | extracted leaves |
| WE loop phase margin | open to 4 uA | 55.1 | | 109.8 | deg | extracted leaves |
| Regulated cascode phase margin | open to 4 uA | 70.3 | | 84.2 | deg | extracted leaves |
| Buffer phase margin | open to 4 uA | 79.0 | | 94.4 | deg | extracted leaves |
| Bias start-up | to 1%, after a 1 us or 1 ms supply ramp | | 3.64 | 4.76 | us | extracted leaves |
| Bias current at the end of start-up | after a 1 us or 1 ms supply ramp | 0.68 | 0.99 | 1.37 | uA | extracted leaves |
| Keep-alive sink I_K at rest | after calibration | 273 | 402 | 557 | nA | extracted leaves |
| MP_PASS peak from EN to DONE | open WE | 23.3 | 26.8 | 30.2 | uA | extracted leaves |
| MP_PASS peak from EN to DONE, mismatch | 10 samples a corner | 22.3 | | 32.3 | uA | extracted leaves |
| Cell potential error when FAST falls | open WE | -1.14 | -1.05 | -0.91 | mV | extracted leaves |
| Cell potential error when FAST falls, mismatch | 10 samples a corner | -2.06 | | 0.80 | mV | extracted leaves |
| Trim step (LSB) | average of 63 steps, at OUT | 1.50 | 2.46 | 3.67 | nA | model fit |
| Trim range | code 0 to 63, current at OUT | -48.0 to 46.5 | -78.8 to 76.3 | -117.4 to 113.7 | nA | model fit |
| Trim DAC worst step | against the average step | 0.005 | 0.006 | 0.006 | LSB | model fit |
| Trim DAC worst step, mismatch | own DC bench, 10 samples a corner | -0.23 | | 0.18 | LSB | extracted DAC |
| Comparator trip, BUF - OUT | 100 kHz strobe, OUT through 200 kOhm | -0.094 | 0.047 | 0.047 | mV | model fit |
| Comparator trip, mismatch | own strobed bench, 10 samples a corner | -1.17 | | 1.23 | mV | extracted comparator |
| Model against transistors | readout change from zero at 1 uA | -0.065 | -0.037 | -0.009 | % | model bench |
| Trimmed offset drift, code held | trim at the corner's own temperature, read at -40 C and 85 C, 10 samples a corner | -4.6 | | 10.2 | nA | record offset_drift (see below) |

The noise figure is an estimate from `.noise` on the channel held after
calibration, because ngspice has no periodic noise analysis and its devices
make no noise in a transient. The 1 kHz supply tone is the largest at
ss_cold, the whole band's at ff_hot (50 kHz), and the supply current is
specified at typical conditions only.

The offset drift comes from the record `offset_drift` (every leaf extracted,
`make records` on a clean clone of commit b40381f). Each corner trims at its own
temperature with a static search on operating points, which leaves the
comparator's offset out of the code, and the code is then held while the
temperature moves. Trimmed at 27 C, the offset moved by -3.9 to +3.4 nA at
-40 C and 85 C over the ten samples. Trimmed at -40 C (ss_cold) it moved by
-1.1 to +10.2 nA at 85 C, and trimmed at 85 C (ff_hot) by -4.6 to +3.4 nA at
-40 C.
A system that must hold the offset over temperature after power-up can
recalibrate by toggling EN.

## Supply current by block

The channel's 57.6 uA at tt and 4 uA, split by block supply (record
`supply_split`, a transient with the logic held as after calibration, every
leaf extracted, `make records` on a clean clone of commit b40381f). The
buffer's share holds the 4 uA of the readout resistor, and the mirror core's
the cell current and the keep-alive sink through MP_PASS and MP_COPY.

| Block | tt (uA) | ss_cold (uA) | ff_hot (uA) |
|---|---|---|---|
| WE amplifier (tousca_we_amp) | 18.00 | 12.17 | 24.94 |
| buffer (tousca_buffer) | 11.00 | 8.78 | 13.64 |
| mirror core (tousca_mirror_core) | 8.78 | 8.52 | 9.09 |
| control amplifier (tousca_ctrl_amp) | 8.38 | 5.68 | 11.60 |
| copy support (tousca_mirror) | 7.52 | 5.26 | 10.28 |
| bias (tousca_bias) | 3.20 | 2.24 | 4.34 |
| trim DAC (tousca_trim_dac) | 0.67 | 0.44 | 0.95 |
| comparator after DONE (tousca_comparator) | 0.00 | 0.00 | 0.01 |
| total | 57.55 | 43.09 | 74.85 |

The trim DAC's figure leaves out its 80 nA fixed sink, which draws its current
from OUT through the buffer.

## Calibration

Calibration runs once after each rising edge of EN, with the cell at zero
current. EN must be held low until VDD has reached 1.7 V, and for at least one
falling CLK edge, because the search logic has no power-on reset of its own.

| Step | Clocks after EN | Time at 100 kHz |
|---|---|---|
| FAST high: I_K at about 2 uA, MP_PASS clamped at 23 to 30 uA (22 to 32 uA over mismatch samples), the double layers charge | 0 to 50 | 0 to 0.5 ms |
| Quiet settle at code 32, CMP_EN high | 50 to 66 | 0.5 to 0.66 ms |
| Six decisions, bit 5 first, three clocks each | 66 to 81 | 0.66 to 0.81 ms |
| DONE high, CMP_EN low, comparator latch cleared and its bias off | 81 | 0.81 ms |

The comparator strobes on the rising CLK edge and the logic reads its decision
on the falling edge. A bit is kept while OUT is below BUF, so the search ends
within one step below the null (the residual after calibration is positive
at every corner). The search can trim input-referred offsets over the trim
range above, five times the largest pre-trim offset of the mismatch run
(-15.0 nA at tt). A new calibration needs EN to fall and rise again.

![Calibration at open WE, then 100 nA, 1 uA and 4 uA, at tt](calibration.png)

The transient is the channel bench's run at tt (record `calibration_wave`,
every leaf extracted, `make records` on a clean clone of commit b40381f). The
readout is off the scale while the double layers charge, then carries most of
the keep-alive sink's boost (about 1.8 uA) until FAST falls, settles to zero as
the code is found, and
steps to 20, 200 and 800 mV as the cell is switched to 100 nA, 1 uA and 4 uA.

## Application circuit

| Connection | Part |
|---|---|
| WE, RE, CE | the cell's working, reference and counter electrodes, short leads |
| VREF_WE, VREF_RE | 1.3 V and 0.65 V from references that do not follow VDD, 10 kOhm source resistance or less (see below) |
| VDD | the microcontroller's 1.8 V rail |
| CLK | 100 kHz from the microcontroller, any edge rate |
| EN | a microcontroller output, held low from power-up until VDD is valid |
| OUT, BUF | the differential input of the system's ADC, 30 pF each at most |

The references set the cell potential directly, so their ripple reaches the
double layer as the supply's would if they followed VDD. In the record
`reference_tone` (small signal at 1 uA, tt, every leaf extracted, `make
records` on a clean clone of commit b40381f, the same at ss_cold and ff_hot)
1 mV at 1 kHz on VREF_WE alone or on VREF_RE alone gives 62.7 nA
input-referred, so VREF_WE - VREF_RE may carry 16 uV peak for 1 nA. Ripple
common to both references gives 0.17 to 0.20 nA per mV,
so a shared reference may carry about 5 mV. A divider from the shared 1.8 V
rail is not suitable: it passes 7.2 mV of a 20 mV supply tone across
VREF_WE - VREF_RE, about 0.45 uA.

Read the cell current as (V(BUF) - V(OUT)) divided by 200 mV/uA, or by the
gain of the table for the corner at hand. The readout's zero is set by the
calibration, so no separate zero measurement is needed unless the offset must
be tracked over temperature after power-up. With EN low the channel draws
nanoamps and WE and CE are shorted together, which keeps the double layer
empty between measurements.

## Curves

![Readout change against cell current, channel model at each corner](readout_transfer.png)

The readout change from zero from the channel model fitted at each corner
(`make records` on a clean clone of commit b40381f). The model stays within
0.07% of the transistors' transfer sweep from 10 nA to 4 uA at every corner
(Records outside CI, Transfer from 10 nA to 4 uA), but the
channel is specified from 100 nA. Below that the readout is given by the model
alone, and the offset after calibration stands beside it: up to about 8 nA in
the mismatch samples (-7.9 nA at the crossing ss_passives_low), so at 10 nA
the reading can lie anywhere from about zero to twice the current until the
offset is measured and subtracted.

![Copy gain error against cell current at three corners](gain_error.png)

The copy gain error on the transistors at code 32 (record `transfer_sweep`,
every leaf extracted, `make records` on a clean clone of commit b40381f).

![Input-referred current from 20 mV on VDD at 1 uA](supply_rejection.png)

The input-referred current from a 20 mV supply tone at 1 uA (record
`psr_sweep`, small signal, every leaf extracted, `make records` on a clean
clone of commit b40381f). Below 1 kHz it is under 0.22 nA. It peaks at 5.3
to 7.3 nA between 40 kHz and 100 kHz over the corners and falls to about
2 nA at 1 MHz. The supply band row holds the largest value from 10 Hz to
10 MHz under 10 nA (7.41 nA at ff_hot in the CI run).

![The drawn leaves](drawn_leaves.png)

The eight drawn leaves as Magic writes them, at one scale: the mirror core
(116.8 by 72.0 um), the control amplifier (196.0 by 108.0 um), the buffer
(186.0 by 60.0 um), the trim DAC (267.0 by 95.0 um), the WE amplifier (293.0
by 144.5 um), the comparator (117.0 by 69.0 um), the copy support (237.9 by
60.0 um) and the bias (190.7 by 95.0 um).

## Model

model/tousca_channel.va describes the channel for system simulation. It holds
WE at VREF_WE plus the fitted potential error, holds RE at VREF_RE through
CE, copies the cell current with the fitted gain into the readout resistor,
and carries the pre-trim offset, each trim bit's weight, the supply coupling
to the readout and to the cell, and the comparator's trip point with its
strobe. It is compiled by `make` with OpenVAF into
build/model/tousca_channel.osdi and instantiated as

```
.control
pre_osdi build/model/tousca_channel.osdi
.endc
nchannel vdd 0 en clk vref_we vref_re we re ce out buf cmp cmp_en fast t5 t4 t3 t2 t1 t0 channel
.model channel tousca_channel gain=0.99668 r_out=199299 offset=-5.29e-9
```

The model bench (`signoff sim signoff/tousca.toml model --corner tt`) fits the
parameters at a corner and prints them. From the CI run:

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| gain | 0.99668 | 0.99657 | 0.99669 | |
| r_out | 199.3 | 217.1 | 178.4 | kOhm |
| offset | -5.29 | -7.13 | -2.98 | nA |
| error (cell potential at zero current) | 0.017 | -0.007 | 0.060 | mV |
| weight0 to weight5 | 2.46, 4.93, 9.85, 19.7, 39.4, 78.8 | 1.50, 3.00, 6.00, 12.0, 24.0, 48.0 | 3.67, 7.34, 14.7, 29.4, 58.7, 117 | nA |
| cmp_offset | 0.047 | -0.094 | 0.047 | mV |

The loops of the model are ideal and have no limit while FAST is low, and the
model has no noise and no supply current. It is fitted at code 32 and at zero
to 4 uA, and it does not cover a cell that pulls WE outside the rails.

## Search logic

logic/tousca_sar.sv is checked by three benches in the CI run.

| Check | Result |
|---|---|
| sar_bench: the logic in d_cosim around the channel model, 164 cases (every code boundary from both sides, the range ends and beyond, comparator offsets and gains, EN dropped and raised in every phase), code, DONE, FAST, CMP_EN and TRIM checked | 0 failures |
| sar_reset: Icarus from unknown and from random register states, every output bit sampled on 260 clocks | 0 unknown of 14040 sampled bits |
| flow: the stock OpenROAD flow on sky130hd, 180 cells, 22 flip-flops | 0 route violations; setup slack 20.2 ns (slow) and 20.0 ns (fast); hold slack 0.53 ns (slow) and 0.13 ns (fast), with a 5% derate |

## Pending

The second-order delta-sigma modulator resolving 1 nA is later work and is
not part of this channel. Every binding row of the specification and every
project row is met in the CI run, and every leaf is drawn. The crossing
corners (fast and hot at low supply, and the passives against the
transistors) were run outside CI with `make crossings` on commit 0fb6470,
the DAC's and the comparator's own rows among them, and every binding and
project row was met there (Crossing corners, With every leaf drawn). The
copy gain's mismatch spread, a stretch row, misses its 3% there (-3.76% at
ss_passives_low) and in the CI run (-3.11% at tt). Noise, supply current and
the model were not run at the crossings. CI takes longer than its aim of 30
minutes. The top level is not drawn yet.
