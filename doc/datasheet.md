# TOUSCA potentiostat and readout channel

TOUSCA holds a three-electrode electrochemical cell at 650 mV, working
electrode above reference, and returns the working-electrode current as a
voltage: BUF - OUT grows by 200 mV for each microamp into the cell, from 100 nA
to 4 uA as measured on the transistors. It runs from a 1.7 V to 1.9 V supply shared with a microcontroller,
draws 62.5 uA at 4 uA and under 50 nA with EN low (every corner and
mismatch sample), and trims its own zero-current offset at power-up in
0.815 ms. It is built in SKY130 with 1.8 V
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
from one CI run (`bash .ci/run` on a clean clone of commit d6b8f56). In that
run the mirror core, the control amplifier, the trim DAC and the comparator
are their extracted layouts (capacitance only) inside the whole channel, and
the WE amplifier, the buffer, the copy support and the bias are schematics
with estimated wire loads ("extracted leaves" in the table). The DAC's and
the comparator's own rows come from their own configurations, with the cell
extracted on its own bench. Model rows come from the model bench of the same
run.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Readout gain (BUF - OUT over cell current) | R at the corner times copy gain | 177.8 | 198.6 | 216.3 | mV/uA | model fit |
| Copy gain error | 100 nA to 4 uA, against zero | -0.37 | -0.29 to -0.33 | -0.27 | % | extracted leaves |
| Copy gain error, mismatch | 100 nA, 3 sigma of 20 samples at tt | -2.33 | | 1.76 | % | extracted leaves |
| Gain error after calibration | whole channel, 100 nA to 4 uA | -0.37 | -0.29 to -0.33 | -0.26 | % | extracted leaves |
| Cell potential error V(WE)-V(RE)-650 mV | open to 4 uA, untrimmed | -0.014 | 0.003 to 0.018 | 0.071 | mV | extracted leaves |
| Cell potential error, mismatch | 1 uA, mean and 3 sigma of 30 samples | -2.40 | | 2.53 | mV | extracted leaves |
| Offset before calibration | input-referred, code 32 | -6.38 | -4.48 | -2.55 | nA | extracted leaves |
| Offset before calibration, mismatch | 10 samples at tt | -10.7 | | 6.27 | nA | extracted leaves |
| Offset after calibration | input-referred | 1.05 | 2.64 | 2.64 | nA | extracted leaves |
| Offset after calibration, mismatch | 10 samples at tt | -1.84 | | 4.84 | nA | extracted leaves |
| Calibration time | DONE and OUT within 1 mV, from EN | | 0.815 | 0.815 | ms | extracted leaves |
| Supply tone, input-referred | 20 mV at 1 kHz on VDD, 1 uA | 0.088 | 0.17 | 0.19 | nA peak | extracted leaves |
| Supply tone on the cell | 20 mV at 100 kHz on VDD, 1 uA | 0.020 | 0.025 | 0.029 | mV peak | extracted leaves |
| Supply current | 4 uA, calibrated | | 62.5 | | uA | extracted leaves |
| Supply current with EN low | from a transient | 0.28 | 0.51 | 45.6 | nA | extracted leaves |
| Supply current with EN low, mismatch | 10 samples a corner | 0.27 | | 48.7 | nA | extracted leaves |
| Input-referred noise | 1 uA, 1 Hz to 1 kHz, .noise estimate | 216 | 226 | 240 | pA rms | extracted leaves |
| CE loop phase margin | open to 4 uA | 58.6 | | 80.2 | deg | extracted leaves |
| WE loop phase margin | open to 4 uA | 63.6 | | 122.5 | deg | extracted leaves |
| Regulated cascode phase margin | open to 4 uA | 74.3 | | 86.2 | deg | extracted leaves |
| Buffer phase margin | open to 4 uA | 57.7 | | 75.9 | deg | extracted leaves |
| Bias start-up | to 1%, after a 1 us or 1 ms supply ramp | | 0.84 | 1.11 | us | extracted leaves |
| Bias current at the end of start-up | after a 1 us or 1 ms supply ramp | 0.68 | 0.99 | 1.37 | uA | extracted leaves |
| Keep-alive sink I_K at rest | after calibration | 264 | 389 | 540 | nA | extracted leaves |
| MP_PASS peak from EN to DONE | open WE | 24.8 | 28.1 | 30.5 | uA | extracted leaves |
| MP_PASS peak from EN to DONE, mismatch | 10 samples a corner | 23.9 | | 33.1 | uA | extracted leaves |
| Trim step (LSB) | average of 63 steps, at OUT | 1.53 | 2.49 | 3.69 | nA | model fit |
| Trim range | code 0 to 63, current at OUT | -49.1 to 47.5 | -79.8 to 77.3 | -118.2 to 114.5 | nA | model fit |
| Trim DAC worst step | against the average step | 0.005 | 0.006 | 0.006 | LSB | model fit |
| Trim DAC worst step, mismatch | own DC bench, 10 samples a corner | -0.18 | | 0.26 | LSB | extracted DAC |
| Comparator trip, BUF - OUT | 100 kHz strobe, OUT through 200 kOhm | -0.094 | 0.047 | 0.047 | mV | model fit |
| Comparator trip, mismatch | own strobed bench, 10 samples a corner | -1.33 | | 0.75 | mV | extracted comparator |
| Model against transistors | readout change from zero at 1 uA | -0.067 | -0.037 | -0.010 | % | model bench |
| Trimmed offset drift, code held | trim at the corner's own temperature, read at -40 C and 85 C, 10 samples a corner | -3.5 | | 8.3 | nA | extracted leaves, record offset_drift |

The noise figure is an estimate from `.noise` on the channel held after
calibration, because ngspice has no periodic noise analysis and its devices
make no noise in a transient. The 1 kHz supply tone is the largest at
ss_cold, and the supply current is specified at typical conditions only.

The offset drift comes from the record `offset_drift` (`make records` on a
clean clone of commit 6482072, doc/records.rst). Each corner trims at its own
temperature with a static search on operating points, which leaves the
comparator's offset out of the code, and the code is then held while the
temperature moves. Trimmed at 27 C, the offset moved by -2.7 to +2.5 nA at
-40 C and 85 C over the ten samples. Trimmed at -40 C (ss_cold) it moved by up
to +8.3 nA at 85 C, and trimmed at 85 C (ff_hot) by -3.5 to +3.6 nA at -40 C.
A system that must hold the offset over temperature after power-up can
recalibrate by toggling EN.

## Supply current by block

The channel's 62.5 uA at tt and 4 uA, split by block supply (record
`supply_split`, a transient with the logic held as after calibration,
`make records` on a clean clone of commit 6482072). The buffer's share holds
the 4 uA of the readout resistor, and the mirror core's the cell current and
the keep-alive sink through MP_PASS and MP_COPY.

| Block | tt (uA) | ss_cold (uA) | ff_hot (uA) |
|---|---|---|---|
| WE amplifier (tousca_we_amp) | 23.47 | 16.01 | 32.33 |
| buffer (tousca_buffer) | 11.03 | 8.90 | 13.56 |
| mirror core (tousca_mirror_core) | 8.75 | 8.50 | 9.06 |
| control amplifier (tousca_ctrl_amp) | 8.42 | 5.73 | 11.62 |
| copy support (tousca_mirror) | 6.79 | 4.63 | 9.40 |
| bias (tousca_bias) | 3.41 | 2.44 | 4.58 |
| trim DAC (tousca_trim_dac) | 0.66 | 0.44 | 0.93 |
| comparator after DONE (tousca_comparator) | 0.00 | 0.00 | 0.01 |
| total | 62.53 | 46.66 | 81.50 |

The trim DAC's figure leaves out its 80 nA fixed sink, which draws its current
from OUT through the buffer.

## Calibration

Calibration runs once after each rising edge of EN, with the cell at zero
current. EN must be held low until VDD has reached 1.7 V, and for at least one
falling CLK edge, because the search logic has no power-on reset of its own.

| Step | Clocks after EN | Time at 100 kHz |
|---|---|---|
| FAST high: I_K at about 2 uA, MP_PASS clamped at 25 to 31 uA (24 to 33 uA over mismatch samples), the double layers charge | 0 to 50 | 0 to 0.5 ms |
| Quiet settle at code 32, CMP_EN high | 50 to 66 | 0.5 to 0.66 ms |
| Six decisions, bit 5 first, three clocks each | 66 to 81 | 0.66 to 0.81 ms |
| DONE high, CMP_EN low, comparator latch cleared and its bias off | 81 | 0.81 ms |

The comparator strobes on the rising CLK edge and the logic reads its decision
on the falling edge. A bit is kept while OUT is below BUF, so the search ends
within one step below the null (the residual after calibration is positive
at every corner). The search can trim input-referred offsets over the trim
range above, more than four times the largest pre-trim offset of the mismatch
run (-10.7 nA at tt). A new calibration needs EN to fall and rise again.

![Calibration at open WE, then 100 nA, 1 uA and 4 uA, at tt](calibration.png)

The transient is the channel bench's run at tt (record `calibration_wave`,
drawn leaves extracted, other blocks schematic). The readout carries most of the keep-alive
sink's boost (about 1.7 uA) while FAST is high, then settles to zero as the code is found, and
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
`reference_tone` (small signal at 1 uA, tt, `make records` on a clean clone of
commit 6482072, the same at ss_cold and ff_hot) 1 mV at 1 kHz on VREF_WE alone or
on VREF_RE alone gives 62.7 nA input-referred, so VREF_WE - VREF_RE may carry
16 uV peak for 1 nA. Ripple common to both references gives 0.19 nA per mV,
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
(record `make records`). The model stays within 0.07% of the transistors'
transfer sweep from 10 nA to 4 uA at every corner (doc/records.rst), but the
channel is specified from 100 nA. Below that the readout is given by the model
alone, and the offset after calibration stands beside it: up to about 12 nA in
the mismatch samples, so at 10 nA the reading can lie anywhere from about zero
to twice the current until the offset is measured and subtracted.

![Copy gain error against cell current at three corners](gain_error.png)

The copy gain error on the transistors at code 32 (record `transfer_sweep`,
drawn leaves extracted, other blocks schematic).

![Input-referred current from 20 mV on VDD at 1 uA](supply_rejection.png)

The input-referred current from a 20 mV supply tone at 1 uA (record
`psr_sweep`, small signal, drawn leaves extracted, other blocks schematic). Below
1 kHz it is under 0.2 nA. It peaks between 250 kHz and 400 kHz at about 100 nA,
far above the band of the cell's signals, so a supply with switching noise
there needs filtering before the ADC.

![The drawn leaves](drawn_leaves.png)

The five drawn leaves as Magic writes them, at one scale: the mirror core
(116.8 by 72.0 um), the control amplifier (196.0 by 108.0 um), the WE
amplifier (293.0 by 144.5 um), the trim DAC (267.0 by 95.0 um) and the
comparator (117.0 by 69.0 um).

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
.model channel tousca_channel gain=0.99671 r_out=199299 offset=-4.85e-9
```

The model bench (`signoff sim signoff/tousca.toml model --corner tt`) fits the
parameters at a corner and prints them. From the CI run:

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| gain | 0.99671 | 0.99660 | 0.99673 | |
| r_out | 199.3 | 217.1 | 178.4 | kOhm |
| offset | -4.85 | -6.62 | -2.60 | nA |
| error (cell potential at zero current) | 0.017 | -0.003 | 0.069 | mV |
| weight0 to weight5 | 2.50, 4.99, 9.98, 20.0, 39.9, 79.8 | 1.53, 3.07, 6.13, 12.3, 24.5, 49.1 | 3.70, 7.39, 14.8, 29.6, 59.1, 118 | nA |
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
project row is met in the CI run. The crossing corners (fast and hot at low
supply, and the passives against the transistors) were run outside CI with
`make crossings`, the DAC's and the comparator's own rows among them, and
every row was met there (doc/crossings.rst). Noise, supply current and the
model were not run at the crossings. The buffer, the copy support and the
bias are not drawn yet.
