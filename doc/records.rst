Records outside CI
==================

This file is written by scripts/make_records.tcl from the runs of
`make records` (build/records/). Do not edit it by hand.

Transfer from 10 nA to 4 uA
---------------------------

Each corner's transistors (the schematic blocks with the extracted mirror
core, bench transfer_sweep at code 32) against the channel model with the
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
     - -0.252
     - -0.252
     - -0.338
     - -0.015
     - -0.032
     - 0.075
   * - 20
     - -0.252
     - -0.252
     - -0.335
     - -0.016
     - -0.032
     - 0.072
   * - 50
     - -0.252
     - -0.251
     - -0.328
     - -0.016
     - -0.033
     - 0.064
   * - 100
     - -0.251
     - -0.249
     - -0.318
     - -0.016
     - -0.034
     - 0.054
   * - 200
     - -0.250
     - -0.247
     - -0.302
     - -0.017
     - -0.037
     - 0.038
   * - 500
     - -0.249
     - -0.243
     - -0.279
     - -0.018
     - -0.041
     - 0.015
   * - 998
     - -0.250
     - -0.239
     - -0.267
     - -0.017
     - -0.045
     - 0.003
   * - 1994
     - -0.249
     - -0.235
     - -0.263
     - -0.019
     - -0.050
     - -0.001
   * - 3988
     - -0.267
     - -0.283
     - -0.265
     - -0.002
     - -0.002
     - -0.000

The worst model error over the range is 0.075%.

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
     - 0.169
     - 89.5, 2.51e+05
     - 0.0275
     - 0.1449, 1e+06
   * - ss_cold
     - 0.189
     - 84.6, 2.51e+05
     - 0.0217
     - 0.1293, 1e+06
   * - ff_hot
     - 0.092
     - 104.7, 3.98e+05
     - 0.0301
     - 0.1492, 1e+06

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
     - 2.32
     - 1
     - -70.4, 72.9
   * - ss_cold
     - -50 to 50 nA
     - 1.92
     - 1
     - -96.9, 99.3
   * - ff_hot
     - -105 to 105 nA
     - 4.17
     - 1
     - -38.7, 41.3

Runs that ended on another code than the static search:

- tt at -40 nA: code 15 where the static search gives 16, residual 2.32 nA
- ss_cold at -40 nA: code 7 where the static search gives 8, residual 1.92 nA
- ff_hot at -55 nA: code 15 where the static search gives 16, residual 3.27 nA

In these runs the decision of the last carry came out low, with OUT not
quite settled at its strobe (200 kOhm with 30 pF, 25 us after the code
changed). The residual is still positive and under two steps, as the
offset budget allows, so they count as met here.

