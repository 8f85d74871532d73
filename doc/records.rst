Records outside CI
==================

This file is written by scripts/make_records.tcl from the runs of
`make records` (build/records/). Do not edit it by hand.

Transfer from 10 nA to 4 uA
---------------------------

Each corner's transistors (every leaf extracted inside the channel's
schematic top level, bench transfer_sweep at code 32) against the channel model with the
parameters that the model bench fitted at the same corner. The gain error is
the resistor current's change from zero over the cell current's. The model
column is its readout change from zero against the transistors' at the same
cell resistance, in percent.

.. list-table::
   :header-rows: 1

   * - Cell current (nA)
     - Gain error, tt (%)
     - Gain error, ss_cold (%)
     - Gain error, ff_hot (%)
     - Model, tt (%)
     - Model, ss_cold (%)
     - Model, ff_hot (%)
   * - 10
     - -0.297
     - -0.287
     - -0.395
     - -0.035
     - -0.056
     - 0.063
   * - 20
     - -0.297
     - -0.287
     - -0.392
     - -0.035
     - -0.057
     - 0.061
   * - 50
     - -0.297
     - -0.286
     - -0.384
     - -0.036
     - -0.057
     - 0.054
   * - 100
     - -0.296
     - -0.284
     - -0.374
     - -0.036
     - -0.059
     - 0.044
   * - 200
     - -0.295
     - -0.282
     - -0.358
     - -0.037
     - -0.061
     - 0.027
   * - 500
     - -0.294
     - -0.279
     - -0.334
     - -0.038
     - -0.065
     - 0.004
   * - 998
     - -0.296
     - -0.278
     - -0.322
     - -0.037
     - -0.065
     - -0.009
   * - 1994
     - -0.302
     - -0.287
     - -0.320
     - -0.030
     - -0.056
     - -0.011
   * - 3988
     - -0.331
     - -0.342
     - -0.332
     - -0.002
     - -0.003
     - -0.000

The worst model error over the range is -0.065%.

Supply rejection from 10 Hz to 1 MHz
------------------------------------

A 20 mV tone on VDD at 1 uA (bench psr_sweep, small signal): the
input-referred current and the cell potential at their largest over the
sweep, and at 1 kHz and 100 kHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - At 1 kHz (nA)
     - Largest (nA), at (Hz)
     - Cell at 100 kHz (mV)
     - Largest cell (mV), at (Hz)
   * - tt
     - 0.153
     - 6.3, 3.98e+04
     - 0.0143
     - 0.1079, 1e+06
   * - ss_cold
     - 0.216
     - 5.3, 1e+05
     - 0.0113
     - 0.1037, 1e+06
   * - ff_hot
     - 0.050
     - 7.3, 3.98e+04
     - 0.0176
     - 0.1126, 1e+06

Supply current by block
-----------------------

Bench supply_split at 4 uA, a transient with the logic held as after
calibration (comparator off, code 32). Each block takes VDD through a
zero-volt source of its own in a copy of the core that
scripts/split_supply.tcl writes. The buffer's figure holds the readout
resistor's current, and the mirror core's the cell current.

.. list-table::
   :header-rows: 1

   * - Block
     - tt (uA)
     - ss_cold (uA)
     - ff_hot (uA)
   * - tousca_bias
     - 3.20
     - 2.24
     - 4.34
   * - tousca_ctrl_amp
     - 8.38
     - 5.68
     - 11.60
   * - tousca_we_amp
     - 18.00
     - 12.17
     - 24.94
   * - tousca_mirror
     - 7.52
     - 5.26
     - 10.28
   * - tousca_mirror_core
     - 8.78
     - 8.52
     - 9.09
   * - tousca_buffer
     - 11.00
     - 8.78
     - 13.64
   * - tousca_trim_dac
     - 0.67
     - 0.44
     - 0.95
   * - tousca_comparator
     - 0.00
     - 0.00
     - 0.01
   * - enable inverter
     - 0.00
     - 0.00
     - 0.00
   * - FAST inverter
     - 0.00
     - 0.00
     - 0.00
   * - total
     - 57.55
     - 43.09
     - 74.85

Ripple on the references
------------------------

Bench reference_tone at 1 uA, small signal: 1 mV at 1 kHz on VREF_WE
alone, on VREF_RE alone and on both in phase, with the input-referred
current (BUF - OUT over the readout resistor) per millivolt. The last
columns give the ripple that makes 1 nA.

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF_WE alone (nA/mV)
     - VREF_RE alone (nA/mV)
     - Both (nA/mV)
     - For 1 nA, one reference (uV)
     - For 1 nA, both (mV)
   * - tt
     - 62.7
     - 62.5
     - 0.196
     - 16
     - 5.1
   * - ss_cold
     - 62.7
     - 62.5
     - 0.198
     - 16
     - 5.0
   * - ff_hot
     - 62.7
     - 62.5
     - 0.169
     - 16
     - 5.9

Trimmed offset over temperature
-------------------------------

Bench offset_drift at open WE: a static search on operating points at the
corner's own temperature (each bit kept while OUT is below BUF, without the
comparator, so its offset is not in the code), then the code held and the
offset read at -40 C and 85 C with the corner's process and supply. The
mismatch columns give the drift from the trim temperature over 10 samples
a corner (rows offset_drift_cold and offset_drift_hot of benches/records.toml).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - At trim (nA)
     - At -40 C (nA)
     - At 85 C (nA)
     - Drift to -40 C, samples (nA)
     - Drift to 85 C, samples (nA)
   * - tt
     - 29
     - 2.11
     - 0.53
     - 3.52
     - -3.90 to 1.40
     - -1.32 to 3.36
   * - ss_cold
     - 27
     - 0.38
     - 0.38
     - 5.00
     - trim temperature
     - -1.11 to 10.18
   * - ff_hot
     - 31
     - 0.69
     - -0.17
     - 0.69
     - -4.57 to 3.40
     - trim temperature

Calibration over offsets
------------------------

The search logic in d_cosim around the channel model with each corner's
fitted parameters (scripts/calibration_sweep.tcl), at the corner's supply,
with 30 pF on OUT and BUF and the model's offset set from -150 nA to 150 nA
in 5 nA steps. The residual is the input-referred offset left after DONE.
The static search is the reference of the sar_bench bench on the same
parameters, which assumes that OUT has settled at every strobe.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offsets trimmed (code 1 to 62)
     - Worst residual there (nA)
     - Codes unlike the static search
     - Residual at -150 and 150 nA (nA)
   * - tt
     - -75 to 75 nA
     - 2.76
     - 2
     - -70.9, 73.4
   * - ss_cold
     - -45 to 45 nA
     - 1.03
     - 0
     - -101.8, 103.4
   * - ff_hot
     - -110 to 110 nA
     - 3.96
     - 1
     - -32.2, 35.9

Runs that ended on another code than the static search:

- tt at +15 nA: code 38 where the static search gives 37, residual 0.18 nA
- tt at +25 nA: code 41 where the static search gives 42, residual 2.76 nA
- ff_hot at +15 nA: code 35 where the static search gives 36, residual 3.96 nA

In these runs the decision of the last carry came out low, with OUT not
quite settled at its strobe (200 kOhm with 30 pF, 25 us after the code
changed). The residual is still positive and under two steps, as the
offset budget allows, so they count as met here.

