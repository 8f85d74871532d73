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

The figures below come from one run of ``make crossings`` on a clean clone of
commit b5a9c14 (17.5 minutes on 8 cores), with the mirror core, the control
amplifier, the trim DAC and the comparator drawn and their extracted netlists
in every bench, and the other blocks as schematics. It ran the benches
potential, copy, loops, startup, psr, standby, channel and channel_ramp, and
the DAC's and the comparator's own benches, each with its mismatch samples
(10 a corner for the channel, standby, DAC and comparator rows, 20 for copy
gain, 30 for the potential error). Each figure is the worst over the three
crossing corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Status
   * - potential_error
     - 0.084 mV
     - ff_hot_low, open
     - met
   * - potential_error_mismatch
     - 2.60 mV
     - ff_passives_high
     - met
   * - copy_gain
     - -0.50%
     - ff_hot_low
     - met
   * - copy_gain_mismatch (stretch)
     - -2.80%
     - ss_passives_low
     - met
   * - function_corners
     - -0.49%
     - ff_hot_low
     - met
   * - offset_trimmed
     - 1.59 nA
     - ff_passives_high
     - met
   * - offset_trimmed_mismatch
     - 5.76 nA
     - ff_hot_low, sample 6
     - met
   * - offset_pretrim_mismatch (printed)
     - -16.0 nA
     - ss_passives_low
     - printed
   * - calibration_time
     - 0.816 ms
     - ff_passives_high
     - met
   * - ramp_offset_trimmed
     - 1.59 nA
     - ff_passives_high
     - met
   * - ramp_calibration_time
     - 0.816 ms
     - ff_passives_high
     - met
   * - fast_pass_current
     - 29.0 uA
     - ss_passives_low
     - met
   * - fast_pass_current_mismatch
     - 29.8 uA
     - ss_passives_low, sample 6
     - met
   * - fast_end_potential
     - -0.12 mV
     - ss_passives_low
     - met
   * - fast_end_potential_mismatch
     - 0.89 mV
     - ff_passives_high, sample 4
     - met
   * - keep_alive_current
     - 357 nA
     - ss_passives_low
     - met
   * - supply_tone_1k
     - 0.17 nA
     - ss_passives_low
     - met
   * - supply_tone_100k (stretch)
     - 0.036 mV
     - ss_passives_low
     - met
   * - standby_current
     - 45.6 nA
     - ff_passives_high
     - met
   * - standby_current_mismatch
     - 48.7 nA
     - ff_passives_high, sample 3
     - met
   * - standby_cmp_level
     - 1.1 uV
     - ff_hot_low
     - met
   * - control_loop_stability
     - 53.3 deg
     - ff_passives_high, 4 uA
     - met
   * - we_loop_stability
     - 67.4 deg
     - ff_passives_high, open WE
     - met
   * - cascode_loop_stability
     - 73.9 deg
     - ss_passives_low, open WE
     - met
   * - buffer_stability
     - 56.9 deg
     - ss_passives_low, open WE
     - met
   * - bias_startup
     - 0.92 us
     - ss_passives_low, 1 us ramp
     - met
   * - bias_final_current
     - 0.93 uA
     - ss_passives_low
     - met
   * - dac_worst_step
     - 0.26 LSB
     - ss_passives_low, sample 1
     - met
   * - comparator_trip
     - -1.49 mV
     - ff_hot_low, sample 6
     - met

Every row is met at every crossing. Noise, supply current and the model were
not run there. The WE current still moving at the first trial was 0.93 nA at
most (ff_passives_high). The CE loop's margin at ff_passives_high and 4 uA,
53.3 degrees, is the lowest of any loop at any corner since its output load
was cut (doc/notes/control-output-load.rst).

With every leaf drawn (partial)
-------------------------------

One run of ``make crossings`` was started on a clean clone of commit 76c145e,
with every leaf drawn and extracted (the bias with its sinks' gate filter),
beside a sign-off run on the same machine. It was stopped during its third
bench to leave the cores to the sign-off run, so only the potential and copy
benches ended; the loops bench's runs at ss_passives_low and 162 kOhm were
killed and gave no value, and the benches after it were not run. The results
of the two benches that ended, worst over the three crossing corners:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Status
   * - potential_error
     - 0.080 mV
     - ff_hot_low, open
     - met
   * - potential_error_mismatch
     - 2.16 mV
     - ff_hot_low, 650 kOhm
     - met
   * - copy_gain
     - -0.51%
     - ff_hot_low
     - met
   * - copy_gain_mismatch (stretch)
     - -3.76%
     - ss_passives_low, 3 sigma of 20 samples
     - missed
   * - copy_drain_tracking
     - -1.26 mV
     - ff_hot_low
     - met

The copy gain's mismatch spread at ss_passives_low is a miss of a stretch
row: 3 sigma of 20 samples reaches -3.76%, where it read -2.80% with only the
mirror core, the control amplifier, the trim DAC and the comparator drawn. In
the sign-off run on the same commit the row read -3.11% at tt (3 sigma of 20
samples), also past its 3%, where the run before the bias filter read -2.30%;
whether the filter's new devices only changed which samples were drawn was
not checked. Its cause has not been looked into yet; it is on the
pending list. The
remaining benches at the crossings with every leaf drawn are still to run.
