Design review
=============

The channel plan was reviewed before design by working concrete cases through
it: headroom, range, stability and start-up at the worst corner, the search
sequence, and the run time of the longest bench. Each fault below was found
that way and fixed in the plan before the circuits were drawn. The last column
names the row or run that now covers it. Rows are those of the sign-off
configuration (``signoff/tousca.toml`` and the limits it includes).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The comparator nulled OUT against VREF_WE, so the buffer offset (6 mV
       at 3 sigma) stayed in the trimmed offset: 43 to 48 nA at ff_hot.
     - risks offset
     - The comparator compares OUT with BUF. The search nulls the resistor
       current and the buffer offset drops out. Kickback lands on BUF.
     - offset_trimmed, offset_trimmed_mismatch
   * - 2
     - With EN low nothing held WE. Leakage charged the open WE double layer
       towards VDD and it drained at I_K/10 nF after enable (20 ms for 0.5 V).
     - blocks calibration
     - An NMOS switch shorts WE to CE while EN is low. The channel bench
       starts from its EN-low operating point.
     - channel bench, calibration_time
   * - 3
     - A cascode referred to VDD left the copy's drain fixed while the pass
       device's followed VDD: 2.5 to 7.5 nA from a 20 mV tone and 1 to 3%
       of copy gain over supply.
     - risks supply rejection, copy gain
     - Regulated cascode: a one-stage amplifier holds the copy's drain at WE
       through the gate of an lvt MP_CAS.
     - supply_tone_1k, copy_gain, cascode_loop_stability
   * - 4
     - About 8 pF of gate load on a 12 uA folded cascode put the open-WE
       crossover near the 16 kHz cell zero with 44 to 48 degrees.
     - risks WE loop
     - The WE amplifier gets 24 uA and is designed for the 8 pF load.
     - we_loop_stability at open WE
   * - 5
     - The beta multiplier gives 0.56 to 0.7 of its typical current at
       ss_cold. I_K, the WE amplifier bandwidth and the trim range all fall.
     - risks WE loop, offset at ss_cold
     - Minimums are set at ss_cold (I_K of 250 nA or more). Pedestal and
       trim range follow the same bias.
     - we_loop_stability, keep_alive_current, offset_pretrim and offset_trimmed at ss_cold
   * - 6
     - Charging the WE double layer leaves charge on the CE double layer,
       which relaxes through 10 kOhm and drives current through WE at the
       first strobe (4 to 26 nA after 40 clocks).
     - risks offset
     - The settle wait is 64 clocks with 16 quiet ones at the end. The channel
       bench prints the WE current still moving at the first trial.
     - offset_trimmed, calibration_time, channel.we_residual_na
   * - 7
     - Nothing limited MP_PASS at power-up. Hundreds of microamps pulled CE
       to ground, and WE overshoot drained at 40 to 70 us per mV.
     - risks offset, calibration time
     - The WE amplifier clamps GATE so MP_PASS stays under 40 uA while FAST
       is high, and I_K rises to about 2 uA during FAST.
     - fast_pass_current, keep_alive_current (channel bench, every corner)
   * - 8
     - The potential-error budget spent 10.6 of 12 mV, so a 30-sample sigma
       estimate would fail on some seed sets.
     - risks potential error
     - Each amplifier gets 4 mV at 3 sigma (5.7 mV together).
     - potential_error_mismatch
   * - 9
     - pfet_01v8 has a threshold near 1 V at ss_cold, so an NMOS pair at
       1.3 V under a pfet_01v8 diode load has no headroom.
     - blocks buffer and comparator at ss_cold
     - Headroom is taken with |VGS| up to 1.2 V (0.75 V for lvt). The buffer
       uses lvt loads, the preamplifier resistor loads, MP_CAS is lvt.
     - every row at ss_cold
   * - 10
     - OUT falls to 0.33 V at 4 uA with the high resistor at 85 C.
     - minor
     - The NMOS mirror stays saturated down to 0.3 V at 4.5 uA.
     - copy_gain
   * - 11
     - A search that keeps a bit while OUT is below BUF stops up to one LSB
       low, not half an LSB.
     - minor
     - One LSB (4 nA at ff_hot) is carried in the trimmed-offset budget.
     - offset_trimmed
   * - 12
     - Copy gain and supply rejection are required with the mirror core
       extracted, but the schematic rows alone could pass. 640 Ohm of extra
       source resistance on MP_COPY costs 2.8% of gain.
     - risks copy gain
     - The mirror core is drawn common-centroid with symmetric source straps,
       and every channel bench simulates its extracted netlist at every corner,
       under the same limits.
     - copy_gain, supply_tone_1k, core_copy_gain (extracted core)
   * - 13
     - With EN tied high while the supply ramps, the search logic never sees
       a reset and may wake with DONE high and any code.
     - risks offset
     - EN must be held low until VDD reaches 1.7 V (stated under Ports). A channel
       run ramps VDD with EN low and then enables.
     - ramp_offset_trimmed, ramp_calibration_time
   * - 14
     - OUT had no load limit. With 30 pF at ff_hot, 39% of a trial step
       remains at the strobe and the search can end 24 nA high.
     - risks offset
     - OUT and BUF may carry up to 30 pF each. Each decision gets three
       clocks, and the channel and loops benches carry 30 pF on both.
     - offset_trimmed, buffer_stability

Review of the first landing
---------------------------

The landed channel was then read as netlists and decks, and its channel
transient was examined point by point at tt (ten mismatch samples), ss_cold and
ff_hot, with the supply current taken from transients with EN low. The faults
below were found that way and mended in the circuits and benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The comparator's NOR output latch had no reset. From an operating point
       it sat balanced with both halves conducting: 18 uA of the supply figure
       at tt, and up to 50 uA with EN low. CMP had no defined level.
     - wrong supply figure, undefined output
     - The latch is cleared whenever CMP_EN is low (CMP low). The decision is
       still held from the strobe to the falling edge that reads it. Supply
       figures come from transients.
     - standby_current, standby_current_mismatch, standby_cmp_level,
       supply_current
   * - 16
     - At ss_cold the FAST clamp held MP_PASS at 12 to 14 uA, so the cell
       stood at 0.559 V when FAST fell, and the free loop then drove MP_PASS
       to 48 uA. The row on the peak looked only while FAST was high.
     - hid a limit, thin calibration margin
     - The clamp's replica runs mostly on a VGS over R current that is flat
       over the corners, so MP_PASS holds 21 to 30 uA at every corner and
       crossing and the cell is charged before FAST falls.
     - fast_pass_current and fast_end_potential with their mismatch rows
       (peak from enable until DONE), the crossing runs
   * - 17
     - The noise bench said that the kit's res_high_po is noiseless. The flag
       it relied on sits in a commented-out model, and the active body gives
       its 4kT/R in .noise.
     - false statement
     - The deck says that the resistors' noise is included. The noise figure
       already held it, so no figure changed.
     - noise (the deck's comment)

Review of the second landing
----------------------------

The channel with the drawn mirror core was read again as netlists, decks, model
and datasheet, with one ss_cold channel transient read point by point and the
four loops run with mismatch samples. The faults below were found that way.
Finding 22 (the buffer's supply rejection above its gain-bandwidth) waits for
the buffer's redesign and has no row yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The start-up bench measured settling against the last sample of its own
       run, so a bias that never starts passed bias_startup with 0 us.
     - a check that cannot fail
     - The final bias current is a row with a fixed floor of 0.5 uA (ss_cold
       gives 0.68 uA) after both ramps at every corner. A planted fault puts
       the start-up device's gate on the wrong net.
     - bias_final_current, with the fault bias_startup_gate_on_nl
   * - 19
     - The loops bench measured every loop's crossover into one name, so a
       loop that never crosses 0 dB could be judged on an old value.
     - a check that can pass on a stale value
     - One loop body serves the four loops and resets the crossover before
       each measurement. A loop without a crossing prints no margin, which
       fails its row while the others are still judged. Shown once on a copy
       with the WE amplifier's output shunted: the WE and cascode rows failed
       on a missing figure, the control and buffer rows were judged.
     - control_loop_stability, we_loop_stability, cascode_loop_stability,
       buffer_stability
   * - 20
     - The datasheet claimed the readout from 10 nA, but nothing under 100 nA
       is measured on transistors and the trimmed offset reaches about 12 nA
       in mismatch samples.
     - false claim
     - The datasheet gives 100 nA to 4 uA on transistors. The model's range
       below that is given with the offset band beside it.
     - the datasheet
   * - 21
     - The application circuit allowed the references from a divider. From the
       shared supply that puts millivolts of a supply tone across VREF_WE -
       VREF_RE, at about 63 nA for each millivolt at 1 kHz.
     - a user following the datasheet fails the supply rows
     - The references must not follow VDD. The datasheet states the ripple
       allowed on each reference and on both, from a run that puts a tone on
       each.
     - the datasheet, record reference_tone
   * - 22
     - Above the buffer's gain-bandwidth BUF followed the supply, because the
       Miller capacitor held the output device's gate to BUF. At tt 17.3 mV of
       a 20 mV tone at 250 kHz reached BUF while OUT was held by its 30 pF,
       so BUF - OUT read 89.5 nA (94.9 nA at 316 kHz in the new sweep).
     - the readout open to the shared supply from about 20 kHz to 3 MHz
     - The Miller current returns through an lvt NMOS cascode above the
       input device, and the output device's gate sees a capacitor to VDD
       only, so it follows the supply above the loop's bandwidth. The
       buffer's own share of the band is about 4 to 6 nA. With the buffer
       alone drawn the channel read 10.8 nA at 40 kHz (ff_hot), a true cell
       current from the control amplifier. With every leaf drawn it read
       14.5 nA at 794 kHz (ss_cold), carried on the bias sinks' gate line
       into the buffer's and the control amplifier's tails; the sinks' gates
       now take that line through a 374 kOhm filter, and the row reads
       7.4 nA at 50 kHz (ff_hot) with every leaf extracted.
     - supply_band (psr bench, 10 Hz to 10 MHz); record psr_band_split;
       notes Buffer supply rejection across the band and Supply band through
       the bias lines
   * - 23
     - ``make records`` failed on a clean clone, because the calibration sweep
       wrote its data before the folder was made.
     - a documented target that cannot run
     - The records' writer makes the folder of every file it writes.
     - ``make records`` from a clean clone; tests/records.test
