# TOUSCA

TOUSCA is a current-mirror potentiostat and readout channel in SKY130 at 1.8 V
for a gas and water-quality sensor chip. It holds a three-electrode cell at
650 mV, with the working electrode (WE) at 1.3 V and the reference electrode
(RE) at 0.65 V, and returns a copy of the WE current as a voltage across a
200 kOhm resistor: BUF - OUT grows by 200 mV per microamp. At power-up a
successive-approximation search trims a current DAC so that the readout is zero
with the cell idle. The channel shares a microcontroller's supply, so every loop
is built for supply rejection.

WE is fed from VDD by the PMOS pass device MP_PASS. Its matched copy MP_COPY
shares the gate, and a regulated cascode (MP_CAS, an lvt PMOS driven by a small
folded amplifier) holds the copy's drain at the WE voltage, so both devices see
the same drain-source voltage at every current and supply. A low-voltage
cascoded NMOS mirror sinks the copy through the readout resistor from the 1.3 V
buffer. A keep-alive sink (I_K, 0.4 uA, 2 uA while FAST is high) keeps MP_PASS
conducting at zero cell current, and the trim DAC cancels that pedestal at OUT.

```
 VREF_RE --[ctrl_amp]--> CE ~~ cell ~~ RE (sensed)          WE-CE short while EN is low
 VREF_WE --[we_amp]--> GATE --+--> MP_PASS  VDD -> WE ~~ cell    (I_K sink at WE)
                              +--> MP_COPY  VDD -> MP_CAS -> NMOS LV-cascode mirror --> OUT
                        [cascode amp: copy drain = WE] --> gate of MP_CAS
 VREF_WE --[buffer]--> BUF --[200k res_high_po]--> OUT <--[trim DAC + pedestal cancel]
 OUT, BUF --[comparator]--> CMP --> [tousca_sar] --> TRIM[5:0], FAST, CMP_EN, DONE
```

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the channel's
electrical characteristics over the corners, the calibration sequence, the
application circuit, its curves and the model's parameters.

## Results

Every leaf of the channel is now drawn: the mirror core, the control
amplifier, the WE amplifier, the copy support, the buffer, the bias, the trim
DAC and the comparator. Every channel bench simulates their extracted netlists
(capacitance only) inside the whole channel, and only the top assembly (the
readout resistor, the cell-short switch, the enable inverters and the wires
between leaves, with estimated loads) stays a schematic.

The table below was taken from one CI run of `bash .ci/run` on a clean clone
of commit 76c145e with HOME unset, with every leaf drawn; there "every leaf
extracted" means that each bench simulated all eight leaves' extracted
netlists (capacitance only) inside the channel. It is `signoff run` on each
configuration in `signoff/`, with ngspice on the kit's models, at the corners
tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.7 V, high resistors and capacitors)
and ff_hot (ff, 85 C, 1.9 V, low). Each figure is the worst over the corners
and cell currents that its row covers. Mismatch rows use signoff's fixed
seeds. A leaf's own row comes from its own configuration in the same run,
where that leaf alone is extracted and the others are schematics. That run
met every row; its channel configuration ended SIGNOFF FAIL only because the
pending list still held the swapped-cascode fault as a miss while the run
caught it, and the next commit took that line off the list.

| Row | What | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| potential_error | Cell potential error, 4 uA to open | within ±12 mV | 0.0612 mV | ff_hot, open | every leaf extracted | met |
| potential_error_mismatch | Cell potential error, 3 sigma of 30 samples, 1 uA | within ±12 mV | -2.13 mV | ss_cold, 1 uA | every leaf extracted | met |
| copy_gain | Copy gain error, 100 nA to 4 uA | within ±3% | -0.374% | ff_hot | every leaf extracted | met |
| copy_gain_mismatch | Copy gain error at 100 nA, 3 sigma of 20 samples (stretch) | within ±3% | -3.11% | tt | every leaf extracted | missed (stretch) |
| function_typical | Channel gain error after calibration, 100 nA, 1 uA, 4 uA | within ±3% | -0.331% | tt | every leaf extracted | met |
| function_corners | The same at every corner | within ±3% | -0.372% | ff_hot | every leaf extracted | met |
| offset_trimmed | Offset after calibration | within ±40 nA | 2.11 nA | tt | every leaf extracted | met |
| offset_trimmed_mismatch | Offset after calibration, 10 samples | within ±40 nA | -5.36 nA | tt, sample 8 | every leaf extracted | met |
| offset_pretrim | Offset before calibration (printed) | none | -5.2 nA | tt | every leaf extracted | printed |
| offset_pretrim_mismatch | Offset before calibration, 10 samples (printed) | none | -11.3 nA | tt, sample 1 | every leaf extracted | printed |
| calibration_time | Calibrated and within 1 mV of final, from enable | 1 ms at most | 0.841 ms | tt | every leaf extracted | met |
| supply_tone_1k | Input-referred current from 20 mV at 1 kHz on VDD, 1 uA | 5 nA at most | 0.216 nA | ss_cold, 1 uA | every leaf extracted | met |
| supply_tone_100k | Cell potential from 20 mV at 100 kHz on VDD (stretch) | 1 mV at most | 0.0176 mV | ff_hot, 1 uA | every leaf extracted | met |
| supply_current | Supply current at 4 uA | 100 uA at most | 57.6 uA | tt, 4 uA | every leaf extracted | met |
| supply_current_budget | The same against the channel's own budget (project row) | 59 uA at most | 57.6 uA | tt, 4 uA | every leaf extracted | met |
| noise | Input-referred noise, 1 Hz to 1 kHz, .noise estimate (stretch) | 250 pA at most | 240 pA | ff_hot, 1 uA | every leaf extracted | met |
| control_loop_stability | CE loop phase margin | 45 deg at least | 64.8 deg | ff_hot, open | every leaf extracted | met |
| we_loop_stability | WE loop phase margin | 45 deg at least | 55.1 deg | ss_cold, open | every leaf extracted | met |
| cascode_loop_stability | Regulated cascode phase margin | 45 deg at least | 70.3 deg | ff_hot, open | every leaf extracted | met |
| buffer_stability | Buffer phase margin | 45 deg at least | 79.0 deg | ff_hot, open | every leaf extracted | met |
| bias_startup | Bias within 1% after a 1 us or 1 ms supply ramp | 100 us at most | 4.76 us | ss_cold, 1 us ramp | every leaf extracted | met |
| bias_final_current | Bias current at the end of that run (project row) | 0.5 uA at least | 0.675 uA | ss_cold, 1 us ramp | every leaf extracted | met |
| ramp_offset_trimmed | Offset after a supply ramp with EN held low (project row) | within ±40 nA | 2.11 nA | tt | every leaf extracted | met |
| ramp_calibration_time | Calibration time after that ramp (project row) | 1 ms at most | 0.841 ms | tt | every leaf extracted | met |
| fast_pass_current | Peak MP_PASS current from enable until DONE (project row) | 40 uA at most | 30.2 uA | ff_hot | every leaf extracted | met |
| fast_pass_current_mismatch | The same, 10 samples a corner (project row) | 40 uA at most | 32.3 uA | ff_hot, sample 6 | every leaf extracted | met |
| fast_end_potential | Cell potential error when FAST falls (project row) | within ±12 mV | -1.14 mV | ff_hot | every leaf extracted | met |
| fast_end_potential_mismatch | The same, 10 samples a corner (project row) | within ±12 mV | -2.06 mV | ff_hot, sample 7 | every leaf extracted | met |
| keep_alive_current | I_K at rest (project row) | 250 nA at least | 273 nA | ss_cold | every leaf extracted | met |
| standby_current | Supply current with EN low, from a transient (project row) | 1 uA at most | 46.6 nA | ff_hot | every leaf extracted | met |
| standby_current_mismatch | The same, 10 samples a corner (project row) | 1 uA at most | 50.0 nA | ff_hot, sample 1 | every leaf extracted | met |
| standby_cmp_level | CMP with EN low (project row) | 0.18 V at most | 1.1 uV | ff_hot | every leaf extracted | met |
| model_agreement | Model against transistors, readout change from zero at 1 uA | within ±1% | -0.0646% | ss_cold | model, fitted to the blocks with the extracted leaves | met |
| trim_dac_dnl | Worst trim DAC step from the model's fitted bit weights (project row) | within ±0.75 LSB | 0.0061 LSB | tt | model fit | met |
| supply_band | Largest input-referred current from 20 mV on VDD, 10 Hz to 10 MHz, 1 uA (project row) | 10 nA at most | 7.41 nA | ff_hot, 1 uA | every leaf extracted | met |
| copy_drain_tracking | Copy's drain against WE, zero to 4 uA (project row) | within ±50 mV | -0.94 mV | ff_hot | every leaf extracted | met |
| core_copy_gain | Copy gain error, in the drawn core's own configuration | within ±3% | -0.374% | ff_hot | extracted core in the channel | met |
| ctrl_potential_error | Cell potential error, in the control amplifier's own configuration (project row) | within ±12 mV | 0.0612 mV | ff_hot, open | extracted amplifier in the channel | met |
| dac_worst_step | Worst step of the drawn DAC, own DC bench, 10 samples a corner (project row) | within ±0.75 LSB | -0.233 LSB | ss_cold, sample 5 | extracted DAC | met |
| comparator_trip | Trip point of BUF - OUT, own strobed bench, 10 samples a corner (project row) | within ±4 mV | 1.23 mV | tt, sample 5 | extracted comparator | met |
| we_amp_loop_stability | WE loop phase margin, in the WE amplifier's own configuration (project row) | 45 deg at least | 55.6 deg | ss_cold, open | extracted WE amplifier in the channel | met |
| buffer_amp_stability | Buffer phase margin, in the buffer's own configuration (project row) | 45 deg at least | 79.0 deg | ff_hot, open | extracted buffer in the channel | met |
| support_copy_gain | Copy gain error, in the copy support's own configuration (project row) | within ±3% | -0.372% | ff_hot | extracted copy support in the channel | met |
| bias_drawn_final_current | Bias current after a supply ramp, in the bias's own configuration (project row) | 0.5 uA at least | 0.675 uA | ss_cold, 1 us ramp | extracted bias in the channel | met |
| logic_bench_failures | Search logic around the model, failed cases | 0 | 0 | one run | logic and model | met |
| logic_bench_cases | Cases run | 130 at least | 164 | one run | logic and model | met |
| logic_reset_unknowns | Unknown output bits after reset, Icarus | 0 | 0 | one run | logic | met |
| logic_reset_samples | Output bits sampled | 100 at least | 14040 | one run | logic | met |
| flow_route_violations | Stock OpenROAD flow, violations after routing | 0 | 0 | one run | routed logic | met |
| flow_derate | Derate applied by the flow's timing | 5% at least | 5% | one run | routed logic | met |
| flow_setup_slack_slow, _fast | Worst setup slack | 0 ns at least | 20.16, 20.03 ns | slow, fast | routed logic | met |
| flow_hold_slack_slow, _fast | Worst hold slack | 0 ns at least | 0.53, 0.13 ns | slow, fast | routed logic | met |

The planted fault with the cascode amplifier's inputs swapped is caught by
the row on the copy's drain (copy_drain_tracking), which read -790 to -393 mV
over the corners with the fault against ±1 mV without it. In that run
copy_gain caught it too, but only at ff_hot, where the zero-current point
settled with the amplifier still balanced (+26% at 100 nA); at tt and ss_cold
the error was +2.5% at most, inside its 3%, so copy_gain alone is not a sure
catch.
The buffer's own share of the supply band is about 4.5 nA and the bias's
5.8 nA at 1 MHz (record psr_band_split, tt, every leaf extracted).

The channel bench also prints the trim code it settled on and the WE current's
distance from its final value at the first trial: 0.26 nA at ff_hot, 0.78 nA
at tt and 1.03 nA at ss_cold. The offset budget carries 1 nA for it, so the
ss_cold figure is 3% over that one line while the trimmed offset stays far
inside its limit. It was 0.89 nA before the control amplifier's output load
was cut (doc/notes/control-output-load.rst).

The split of the supply current by block, the ripple allowed on the references
and the trimmed offset over temperature are records outside CI
(doc/records.rst), given in the datasheet. The same benches were also run at
the crossing corners (`make crossings`), and their results are recorded
under Crossing corners in doc/.

Rows not yet met and parts not yet built are listed in `signoff/pending`, which
CI prints on every run.

## Setup and test

The machine needs ngspice 45 (with `vlnggen`), Verilator, OpenVAF, Icarus
Verilog, xschem, Magic, Yosys and OpenROAD with the stock flow under
`$FLOW_HOME`, tclsh with tcllib, the sky130A PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. `signoff` is a tool the project needs and does not
contain. Its last line is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

```
make
bash .ci/run
```

`make` builds the search logic for d_cosim, compiles the channel model with
OpenVAF, netlists the xschem drawing of the channel, writes each drawn leaf's
GDS from its Magic script with its extracted netlist, parallel fingers merged, and copies the two standard cells the benches use
out of the PDK. The second command is the whole
CI run: tools, build, the tcltest suite and
`signoff run` on each configuration in `signoff/`, then the pending list. It
ends with a line `N passed, N failed`.

To run one bench at one corner while working:

```
signoff sim signoff/tousca.toml channel --corner tt
```

Longer runs are make targets, outside CI:

| Target | What it runs |
|---|---|
| `make records` | model fits, transistor sweeps of transfer and supply rejection, the supply current by block, the ripple allowed on the references, the trimmed offset over temperature with mismatch samples, and the calibration transient at the three corners, the model over 10 nA to 4 uA and calibration over offsets across the trim range, gathered into doc/records.rst |
| `make curves` | the datasheet's PNG curves from those records, with gnuplot (installed from Debian when missing) |
| `make crossings` | every transistor bench at the crossing corners, recorded in doc/crossings.rst |
| `make flow`, `make sar-bench`, `make sar-reset` | the logic's benches as CI runs them |

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | shared with the microcontroller |
| EN | in | CMOS | must be held low until VDD has reached 1.7 V, then raised; low powers everything down and shorts WE to CE; the rising edge starts calibration |
| CLK | in | CMOS, 100 kHz | comparator strobe and search clock |
| VREF_WE | in | 1.3 V | gates only |
| VREF_RE | in | 0.65 V | gates only |
| WE, RE, CE | analog | 0 to VDD | cell electrodes |
| OUT | analog out | 0.33 to 1.3 V | readout node, 30 pF load at most |
| BUF | analog out | 1.3 V | far end of the resistor, 30 pF load at most |
| TRIM[5:0], DONE | out | CMOS | trim code and calibration done, from the logic |

The search logic needs EN low at a valid supply, for at least one falling CLK
edge, to reset, because it has no power-on reset of its own. A channel run ramps VDD with EN low and then enables
(rows ramp_offset_trimmed and ramp_calibration_time).

## Calibration

EN rising releases the logic through a two-flop synchroniser on the falling
clock edge. FAST rises with EN itself, so the WE amplifier's clamp holds MP_PASS
under 40 uA from the start, and it stays high for 48 clocks after the release
while the double layers charge. The clamp's replica runs mostly on a gate-source
voltage over a res_high_po resistor, which hardly moves over the corners, so
MP_PASS carries 21 to 31 uA at every corner and crossing and the WE double layer
is charged 250 to 380 us after enable, well before FAST falls at 520 us. The
loops settle for 16 quiet clocks at code 32, and then bits 5 down to 0 are tried
with three clocks per decision, so that a 30 pF load on OUT has settled before
each strobe. The comparator strobes on the rising edge, and the logic keeps a
bit while OUT is below BUF. The comparator runs only while CMP_EN is high,
from the start of the quiet clocks. DONE rises 81 clocks after enable (0.81 ms
at 100 kHz) and CMP_EN falls, which clears the comparator's output latch,
holds CMP low until the next calibration and turns the comparator's bias off,
so that it draws only leakage. The preamplifier pair gives OUT a kick of about
2 to 3 mV as it turns off, and OUT is back within 1 mV of its final value
5 us after DONE (0.815 ms from enable).

## Layout

Five leaves are drawn, each by a short Magic script of its own
(`layout/NAME.tcl`) from the kit's device generators, one finger per instance
where two devices interleave. The scripts share a few painting procedures in
`layout/paint.tcl`. Each new leaf labels its ports on metal3 at the edge that
faces the block using them in the floor plan of the channel, brings VDD and
VSS out on metal4 bars along its top and bottom edges and leaves metal5 free
for the top's supply grid. Each has a configuration of its own of kind analog
in `signoff/`, which requires zero DRC errors in KLayout's and Magic's decks
and an LVS match, and holds one row on that block alone with its extracted
netlist. The channel configuration lists every drawn leaf with its layout, so
every channel bench, with its mismatch samples, simulates them extracted.

| Leaf | Size (um) | Area (um2) | Matching | Its own row |
|---|---|---|---|---|
| tousca_mirror_core | 116.8 x 72.0 | 8410 | MP_PASS and MP_COPY ABBA over BAAB in four rows, the NMOS mirror and its cascodes as two common-centroid groups in guard rings, equal source straps | core_copy_gain (copy bench) |
| tousca_ctrl_amp | 196.0 x 108.0 | 21168 | lvt pair ABBAABBA over BAABBAAB and the stacked mirror A T B S over B S A T, each with dummies in its own ring, the MIM capacitor and zero resistor beside the output device | ctrl_potential_error (potential bench) |
| tousca_buffer | 186.0 x 60.0 | 11160 | NMOS pair, lvt cascodes and lvt PMOS loads each ABBA with dummies in its own ring, the NMOS unit cells (sink, tail, diode) in one row with dummies, the two MIM capacitors beside the output device | buffer_amp_stability (loops bench) |
| tousca_trim_dac | 267.0 x 95.0 | 25365 | 99 equal single-finger PMOS units (the six bits, the 32-unit reference and the sink's feed) in an 11 by 9 array common-centroid about bit 0, a ring of 44 dummies, the NMOS sink row with dummies | dac_worst_step (dac bench, 10 samples a corner) |
| tousca_we_amp | 293.0 x 144.5 | 42338 | NMOS pair ABBA over BAAB in two rows of 32 fingers and the fold sources likewise in two rows of 34, each with dummies in its own ring; the tail's 57 units in four rows with xbias_n and xreplica_sink among them; the clamp replica's four fingers drawn as MP_PASS's | we_amp_loop_stability (loops bench) |
| tousca_comparator | 117.0 x 69.0 | 8073 | preamplifier pair ABBA with dummies, its 32 load resistor pieces interleaved ABBA, the StrongARM halves and their MIM capacitors mirror-symmetric | comparator_trip (comparator bench, 10 samples a corner) |
| tousca_mirror | 237.9 x 60.0 | 14273 | PMOS and NMOS rows in their own rings on a channel of metal3 tracks, the pair, fold sources and mirror load each ABBA with dummies, the keep-alive row xmn_ik, xmn_k and xmn_boost at l = 16 with dummies | support_copy_gain (copy bench) |
| tousca_bias | 190.7 x 95.0 | 18117 | xn1 in the middle of xn2's eight fingers with dummies, the PMOS mirror ABBA with dummies and the start-up devices beside it, the three resistor segments side by side, and the eight segments of the sinks' gate filter as a meander beside them | bias_drawn_final_current (start-up bench) |

Magic extracts every drawn finger as its own device, 753 MOS devices in the
eight leaves. `make` takes signoff's extraction of each leaf and merges its
parallel fingers (same model, W, L, gate, bulk and drain-source pair) into one
instance with m=N and mult=N (`scripts/merge_fingers.tcl`, 248 devices left),
and every configuration signs off on those netlists through the cell key
`extracted`. The channel bench at tt then takes 77 s of CPU against 218 s with
the same trim code and figures (`signoff sim` at tt on 9726c19, every leaf
extracted, in the design note CI time with every leaf drawn).

The mirror core was drawn before the floor plan fixed the port sides. Its
VDD and VSS come in on metal4 at the middle lines of their arrays, so that
MP_PASS and MP_COPY see the same source resistance (about 4.4 Ohm each by a
hand estimate), and its floor plan and strap estimate are in
doc/mirror_core_layout.rst. Every leaf is now drawn. The nets that run between
leaves in the top assembly (CE to the cell-short switch and the pad, BUF to
the comparator and the pad) keep their estimated wire loads in
`tousca_core.sch` until the top assembly is drawn.

![The drawn leaves, wells, diffusion, poly, metal1 to metal4 and MIM](doc/drawn_leaves.png)

The picture is drawn from the built GDS by `make doc/drawn_leaves.png`
(scripts/render_layout.py, with KLayout's module in `$PYTHON_EXE`).

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, the xschem drawing `tousca_core.sch` with a symbol per block, and `tousca_top.spice` |
| layout/ | the Magic script of each drawn leaf and the painting procedures they share |
| logic/ | `tousca_sar.sv`, its d_cosim wrapper and the Icarus reset testbench |
| model/ | the channel's Verilog-A model and the block decks that its fit runs |
| flow/ | the stock OpenROAD flow's configuration and constraints for the search logic |
| benches/ | one ngspice deck per bench, the Tcl command benches (model, sar_bench, sar_reset, flow), the cell model, the crossing corners and the record decks |
| signoff/ | `tousca.toml` for the channel, a configuration for each drawn leaf (`tousca_mirror_core.toml`, `tousca_ctrl_amp.toml`, `tousca_we_amp.toml`, `tousca_mirror.toml`, `tousca_buffer.toml`, `tousca_bias.toml`, `tousca_trim_dac.toml`, `tousca_comparator.toml`), the copied limits and `pending` |
| scripts/ | Tcl that reads logs and reports (model fit, search logic, reset test, flow, records), the record and curve scripts, the standard-cell extraction, the merging of the leaves' parallel fingers and the layout picture script |
| tests/ | a tcltest file per script, test inputs, and the planted faults: the cascode amplifier's inputs swapped, the bias start-up device's gate on the wrong net, trim DAC bit 3 drawn and netlisted a unit short, one MP_COPY finger drawn as MP_PASS, and the trim code left out of the search logic's reset |
| doc/ | the datasheet with its curves, `design_review.rst`, the records, the crossing corners, the core's floor plan, the picture of the drawn leaves and short notes on design failures met on the way |

`tousca_core.sch` holds the eight blocks (the mirror core apart from the cascode
amplifier, keep-alive sink and bias of `tousca_mirror`), the readout resistor,
the cell-short switch and the estimated wire loads on the nets outside the core, with each feedback loop brought out as a
pair of ports (CE_AMP and CE, GATE_AMP and GATE, CASG_OUT and CASG, BUF and
BUF_FB). `tousca_top.spice` joins the pairs. The loops bench instantiates the
core and breaks one pair at a time with a zero-valued probe.

`ngspice vlnggen` writes the library as the hidden file `build/logic/.so` when
its sources are SystemVerilog, so the Makefile renames it to
`tousca_sar_cosim.so`.
