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

The figures below come from one run of ``make crossings`` (about 16 minutes on
8 cores), made after the comparator's strobe driver was lengthened, with the
mirror core drawn and its extracted netlist in every bench and the other blocks
as schematics. It ran the benches potential, copy, loops,
startup, psr, standby, channel and channel_ramp, each with its mismatch
samples (10 a corner for the channel and standby rows, 20 for copy gain, 30
for the potential error). Each figure is the worst over the three crossing
corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Status
   * - potential_error
     - 0.093 mV
     - ff_hot_low, open
     - met
   * - potential_error_mismatch
     - 2.27 mV
     - ff_hot_low
     - met
   * - copy_gain
     - -0.45%
     - ff_hot_low
     - met
   * - copy_gain_mismatch (stretch)
     - -2.91%
     - ss_passives_low
     - met
   * - function_corners
     - -0.44%
     - ff_hot_low
     - met
   * - offset_trimmed
     - 2.46 nA
     - ff_passives_high
     - met
   * - offset_trimmed_mismatch
     - -14.8 nA
     - ss_passives_low
     - met
   * - offset_pretrim_mismatch (printed)
     - -20.5 nA
     - ss_passives_low
     - printed
   * - calibration_time
     - 0.81 ms
     - every crossing
     - met
   * - ramp_offset_trimmed
     - 2.46 nA
     - ff_passives_high
     - met
   * - ramp_calibration_time
     - 0.81 ms
     - every crossing
     - met
   * - fast_pass_current
     - 28.6 uA
     - ss_passives_low
     - met
   * - fast_pass_current_mismatch
     - 29.1 uA
     - ss_passives_low
     - met
   * - fast_end_potential
     - -0.10 mV
     - ss_passives_low
     - met
   * - fast_end_potential_mismatch
     - 1.35 mV
     - ff_hot_low
     - met
   * - keep_alive_current
     - 357 nA
     - ss_passives_low
     - met
   * - supply_tone_1k
     - 0.19 nA
     - ss_passives_low
     - met
   * - supply_tone_100k (stretch)
     - 0.038 mV
     - ss_passives_low
     - met
   * - standby_current
     - 45.4 nA
     - ff_passives_high
     - met
   * - standby_current_mismatch
     - 49.2 nA
     - ff_passives_high
     - met
   * - standby_cmp_level
     - 1.1 uV
     - ff_hot_low
     - met
   * - control_loop_stability
     - 59.8 deg
     - ss_passives_low, open WE
     - met
   * - we_loop_stability
     - 60.9 deg
     - ff_passives_high, open WE
     - met
   * - cascode_loop_stability
     - 73.6 deg
     - ss_passives_low, open WE
     - met
   * - buffer_stability
     - 56.9 deg
     - ss_passives_low, open WE
     - met
   * - bias_startup
     - 0.95 us
     - ss_passives_low, 1 us ramp
     - met

Every row is met at every crossing. Noise and supply current were not run
there. The WE current still moving at the first trial was 0.86 nA at most
(ff_passives_high). The 3-sigma copy-gain spread at 100 nA, a stretch row that
missed at -3.09% on the schematic before the core was drawn, now reads -2.91%
at ss_passives_low. The drawn core places each finger as its own device, so
each gets its own mismatch draw.
