Crossing corners
================

Sign-off runs the benches at tt, ss_cold and ff_hot. The specification's ranges
also allow three crossings, which ``make crossings`` runs outside CI with the
same benches and limits (corners in ``benches/crossings.toml``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.7 V
     - 85 C
     - low
   * - ff_passives_high
     - ff
     - 1.9 V
     - 85 C
     - high
   * - ss_passives_low
     - ss
     - 1.7 V
     - -40 C
     - low

Results
-------

The figures below are from the schematic, from one run of ``make crossings`` on
the channel with FAST raised by EN (benches potential, copy, loops, startup,
psr, channel and channel_ramp, with their mismatch samples). Each is the worst over
the three crossing corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Status
   * - potential_error
     - 0.073 mV
     - ff_passives_high
     - met
   * - potential_error_mismatch
     - -3.60 mV
     - ss_passives_low
     - met
   * - copy_gain
     - -0.45%
     - ff_hot_low
     - met
   * - copy_gain_mismatch (stretch)
     - -3.09%
     - ss_passives_low
     - missed, on the pending list
   * - function_corners
     - -0.44%
     - ff_hot_low
     - met
   * - offset_trimmed
     - 2.45 nA
     - ff_passives_high
     - met
   * - offset_trimmed_mismatch
     - -12.5 nA
     - ss_passives_low
     - met
   * - offset_pretrim_mismatch (printed)
     - -21.6 nA
     - ss_passives_low
     - printed
   * - calibration_time
     - 0.81 ms
     - every crossing
     - met
   * - ramp_offset_trimmed
     - 2.45 nA
     - ff_passives_high
     - met
   * - fast_pass_current
     - 24.0 uA
     - ff_hot_low
     - met
   * - keep_alive_current
     - 357 nA
     - ss_passives_low
     - met
   * - supply_tone_1k
     - 0.21 nA
     - ff_passives_high
     - met
   * - control_loop_stability
     - 66.7 deg
     - ff_hot_low, open WE
     - met
   * - we_loop_stability
     - 62.6 deg
     - ff_passives_high, open WE
     - met
   * - cascode_loop_stability
     - 82.0 deg
     - ss_passives_low, open WE
     - met
   * - buffer_stability
     - 56.9 deg
     - ss_passives_low, open WE
     - met
   * - bias_startup
     - 0.94 us
     - ss_passives_low, 1 us ramp
     - met

Noise and supply current were not run at the crossings. The 3-sigma copy-gain
spread at 100 nA is the only miss. It is a stretch row, and the same spread
was -3.17% in a 20-sample run at ss_cold outside CI. By a hand estimate from
the kit's mismatch coefficient, the MP_PASS and MP_COPY pair alone gives about
0.9% of sigma at 100 nA in the cold. That was not separated in simulation. The
pair's area is set against the gate load of the WE loop.
