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

With every leaf drawn
---------------------

One run of ``make crossings`` on a clean clone of commit 0fb6470 took 110
minutes on 8 cores (32,800 s of CPU), the last 35 of them beside a CI run.
Every leaf is drawn and its extracted netlist is in every bench; ``signoff
sim`` labels its rows "on the schematic", but its run folders hold the
extracted leaves with their wiring capacitance, and only the kit's standard
cells stay schematic. It ran the same benches as the run above, with the same
samples. Each figure is the worst over the three crossing corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Status
   * - function_corners
     - -0.50%
     - ff_hot_low
     - met
   * - offset_trimmed
     - 1.25 nA
     - ff_passives_high
     - met
   * - offset_trimmed_mismatch
     - -7.92 nA
     - ss_passives_low, sample 8
     - met
   * - offset_pretrim (printed)
     - -9.99 nA
     - ss_passives_low
     - printed
   * - offset_pretrim_mismatch (printed)
     - -21.2 to 9.28 nA
     - 30 samples
     - printed
   * - calibration_time
     - 0.848 ms
     - ff_passives_high
     - met
   * - fast_pass_current
     - 27.7 uA
     - ss_passives_low
     - met
   * - fast_pass_current_mismatch
     - 29.5 uA
     - ss_passives_low, sample 7
     - met
   * - fast_end_potential
     - -1.15 mV
     - ff_passives_high
     - met
   * - fast_end_potential_mismatch
     - -2.09 mV
     - ff_passives_high, sample 7
     - met
   * - keep_alive_current
     - 369 nA
     - ss_passives_low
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
   * - control_loop_stability
     - 63.8 deg
     - ff_hot_low, open
     - met
   * - we_loop_stability
     - 60.2 deg
     - ff_passives_high, open
     - met
   * - cascode_loop_stability
     - 70.7 deg
     - ff_hot_low, open
     - met
   * - buffer_stability
     - 78.9 deg
     - ff_hot_low, open
     - met
   * - potential_error
     - 0.080 mV
     - ff_hot_low, open
     - met
   * - potential_error_mismatch
     - 2.16 mV
     - ff_hot_low, 650 kOhm, 3 sigma of 30 samples
     - met
   * - supply_tone_1k
     - 0.19 nA
     - ss_passives_low
     - met
   * - supply_tone_100k
     - 0.019 mV
     - ss_passives_low
     - met
   * - supply_band
     - 8.60 nA
     - ss_passives_low
     - met
   * - standby_current
     - 46.6 nA
     - ff_passives_high
     - met
   * - standby_current_mismatch
     - 50.0 nA
     - ff_passives_high, sample 1
     - met
   * - standby_cmp_level
     - 1.1 uV
     - ff_hot_low
     - met
   * - bias_startup
     - 3.88 us
     - ff_passives_high, 1 us ramp
     - met
   * - bias_final_current
     - 0.92 uA
     - ss_passives_low, 1 us ramp
     - met
   * - ramp_offset_trimmed
     - 1.25 nA
     - ff_passives_high
     - met
   * - ramp_calibration_time
     - 0.848 ms
     - ff_passives_high
     - met
   * - dac_worst_step
     - -0.24 LSB
     - ss_passives_low, sample 5
     - met
   * - comparator_trip
     - 1.31 mV
     - ss_passives_low, sample 5
     - met

Every binding and project row is met at every crossing. The one miss is the
copy gain's mismatch spread, a stretch row: 3 sigma of 20 samples at
ss_passives_low reaches -3.76%, where it read -2.80% with only the mirror
core, the control amplifier, the trim DAC and the comparator drawn. In the
sign-off runs of 76c145e and 7e90f22 (the same design) the row read -3.11% at
tt, also past its 3%, where the run before the bias filter read -2.30%. The
copy bench's 20 samples in the run of 7e90f22 have a mean of -0.42% and a
standard deviation of 0.90%, with no single sample far out. Whether the filter's new
devices only changed which samples were drawn has not been checked. The row
stays on the pending list. The supply band's worst, 8.60 nA at
ss_passives_low, is above its 7.41 nA at ff_hot in sign-off but within its
10 nA. Noise, the supply current and the model were not run at the
crossings.
