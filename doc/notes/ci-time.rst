CI time with every leaf drawn
=============================

The specification's CI aims at 30 minutes. Most of CI's work is ngspice
loading MOS devices, and Magic extracts every drawn finger as its own device:
the eight leaves hold 753 of them. Fingers with the same model, W, L, gate,
bulk and drain-source pair (either way round) are one device electrically, so
the leaves are now signed off on their extracted netlists with those fingers
merged, 248 devices in all.

Merged netlists
---------------

``make`` runs ``signoff extract`` on each drawn leaf and passes the netlist to
``scripts/merge_fingers.tcl``, which writes ``build/merged/CELL.spice``. Each
group of parallel fingers becomes one instance with ``m=N`` and ``mult=N`` and
the group's mean junction areas and perimeters, each finger's counted on the
side its terminal lands on. Both are needed, because in the kit's models ``m``
multiplies the current and ``mult`` scales the mismatch as
1/sqrt(l w mult). Capacitors, resistors and the MIMs are kept as extracted.
Every configuration that lists a leaf names that file in the cell's
``extracted`` key, and signoff's own extraction still checks that it matches
the schematic and holds Magic's capacitance.

.. list-table:: Devices before and after merging
   :header-rows: 1

   * - Leaf
     - Fingers
     - Merged
   * - tousca_we_amp
     - 274
     - 49
   * - tousca_trim_dac
     - 181
     - 39
   * - tousca_mirror_core
     - 66
     - 10
   * - tousca_ctrl_amp
     - 65
     - 24
   * - tousca_comparator
     - 48
     - 45
   * - tousca_mirror
     - 43
     - 32
   * - tousca_bias
     - 39
     - 28
   * - tousca_buffer
     - 37
     - 21

The two netlists were simulated side by side with ``signoff sim`` at tt, every
leaf extracted, on 9726c19. The machine also ran one or two other ngspice
processes at the time, so the seconds are rough, but each pair ran together.

.. list-table:: Channel bench at tt, no mismatch
   :header-rows: 1

   * - Figure
     - Fingered
     - Merged
   * - trim code
     - 29
     - 29
   * - offset after calibration
     - 2.1073 nA
     - 2.1073 nA
   * - offset before calibration
     - -5.1953 nA
     - -5.1537 nA
   * - gain error at 100 nA, 1 uA, 4 uA
     - -0.2889, -0.2933, -0.3307%
     - -0.2889, -0.2933, -0.3307%
   * - calibration time
     - 0.84146 ms
     - 0.84143 ms
   * - pass_peak
     - 26.754 uA
     - 26.754 uA
   * - CPU
     - 218 s
     - 77 s

Without mismatch the two are the same circuit, and the trim code and every
figure that the rows judge came out the same. Only the pre-trim offset moved,
by 0.04 nA, and the WE current's distance from final at the first trial
(-0.554 against -0.598 nA).

The potential bench with 30 mismatch samples at 1 uA (and its four nominal
points) read 3 sigma about the mean of -2.07 to +2.06 mV fingered and -2.70
to +2.38 mV merged, both far inside the 12 mV limit, in 247 against 98 s of
CPU. The merged devices draw other random numbers than the separate fingers,
so a mismatch figure moves, as expected.

Operating points
----------------

Every operating point of the channel still goes through dynamic gmin
stepping after the direct solution fails. The cause was looked for on copies
of the potential deck at tt, and no design fault was found to mend:

- The schematic fails the same way, so extraction is not the cause.
- With ideal bias and ideal feedback, the bias, the mirror core, the trim DAC
  and the comparator each converge directly, while the control amplifier, the
  WE amplifier, the copy support and the buffer each fail alone. Their bias
  nodes settle within a few iterations and their signal nodes jump by tens to
  thousands of volts. Which small change lets one converge is erratic (the
  buffer converges with VIN at 1.31 V and not at 1.30 V), which points at
  Newton's steps through high-gain stages rather than a floating node, a
  latch or a start-up state.
- The gmin stepping itself is slow for two reasons found with fixed gshunt
  levels. RE meets the solution only through the cell's 100 MOhm charge
  transfer, so the shunts pull RE about 0.9 V low and the loops re-settle
  near 7e-9 S. The sinks' gate filter in the bias carries no DC current, so
  the shunts cut the bias current to 27 to 65% of its final value on the way.
  Both are right as they are (RE draws no current, and the filter is the
  supply band's mend), so neither was changed.

On the fingered netlists the potential bench's operating point took 2575
iterations at 650 kOhm and 2078 at open WE, 3 to 5 s of analysis at tt beside
other work, and a loops run nine of those. It was not timed apart on the
merged netlists, where a whole potential run averaged 2.9 s of CPU in the
mismatch run above. The iteration count is the same, since the circuit is,
and it did not change, because nothing was mended. A nodeset taken from a
solution would cut it further, but benches share no results, so none is
used.

Faults
------

Each fault reruns its row at every corner. The cascode fault runs the copy
bench, the bias start-up fault the start-up bench and the trim DAC fault the
model bench, whose fitted bit weights it must move. These are already the
shortest benches that judge those rows, and each now simulates the merged
netlists. The fault builds remake the merged netlist of the leaf that they
patch, so that the fault is simulated and not the clean leaf.

Earlier attempts
----------------

Before the merge these were tried on copies at tt: KLU (13% faster, one full
run ended without its figures), ``set xtrtol=7`` (16% faster, but it changed
the last trim decision, so not taken), ``.option bypass=1`` (no gain), a
channel deck cut at DONE (no gain, because the truncation error sets the
step while the cell charges), and source stepping with fewer steps (a wrong
operating point without an error, so not taken).

The budget
----------

``.ci/run`` ran on a clean clone of dda0e87 with HOME unset and nothing
else running on the machine's 8 cores. Its build and Tcl tests took about two
minutes, then the channel's configuration ran beside the leaves'
configurations, which ran one after another, as ``.ci/run`` starts them.

.. list-table:: Configurations, wall time
   :header-rows: 1

   * - Configuration
     - Wall
   * - tousca_bias
     - 2.0 min
   * - tousca_buffer
     - 3.3 min
   * - tousca_comparator
     - 5.5 min
   * - tousca_ctrl_amp
     - 0.5 min
   * - tousca_mirror
     - 0.5 min
   * - tousca_mirror_core
     - 0.8 min
   * - tousca_trim_dac
     - 1.0 min
   * - tousca_we_amp
     - 2.2 min
   * - tousca, rows
     - 17.3 min (1038 s)
   * - tousca, faults
     - 3.6 min (218 s)

The channel's benches in that run are below. Each run is one ngspice process
on one thread, and its seconds are wall time from its deck to the end of its
log while up to sixteen processes shared the eight cores, so they are an
upper bound on its CPU time. The command benches (model, sar_bench,
sar_reset, flow) keep no run folder and are not in the table. A later part
adds its rows here.

.. list-table:: Channel benches in the rows of that run
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Seconds in all
   * - channel
     - 33
     - 155
     - 5124
   * - potential
     - 102
     - 4.9
     - 495
   * - loops
     - 12
     - 43
     - 519
   * - channel_ramp
     - 3
     - 145
     - 436
   * - copy
     - 23
     - 12
     - 278
   * - startup
     - 6
     - 44
     - 266
   * - standby
     - 33
     - 3.2
     - 105
   * - psr, noise, supply
     - 7
     - 8.3
     - 58

The whole run took 21 min 46 s of wall time and 142.6 min of CPU (user, from
``time``) and ended 5 passed, 0 failed, with every configuration at SIGNOFF
PASS. The stretch row on the copy gain's mismatch read -2.94% at tt, inside
its 3%, where the fingered netlists' draws read -3.11%. Before the merge the same run took 35 min 20 s
of wall time and 246 min of CPU on c3254c8, on 8 idle cores. The channel
bench is still the largest share, and its 33 runs alone fill about 11
minutes of the 8 cores. The wall time is within the 30 minutes, but the CPU
time is not yet half of the 246 minutes, which would be 123, so ci_time stays
on the pending list. The next lever is the channel bench's 30 mismatch runs,
which cost as much as the rest of the configuration together.
