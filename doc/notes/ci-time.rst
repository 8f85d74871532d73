CI time with every leaf drawn
=============================

The specification's CI aims at 30 minutes. With every leaf drawn, ``.ci/run``
on a clean clone of 0fb6470 took 5924 s (99 minutes), against 41 minutes for
314b9b7, the first commit with every leaf drawn, whose channel configuration
then ran beside nothing. This note records where the time goes and what was
tried. The aim is not met and stays on the pending list as ci_time.

Where the time goes
-------------------

One channel bench run at tt (no samples) takes 389 s of CPU on 0fb6470 and
414 s on 314b9b7, so drawing the last leaves, not the bias filter or the new
rows, set its cost; with only four leaves drawn it took about 90 s. The
channel configuration runs it 33 times: the three corners, and ten mismatch
samples at each corner for the rows on MP_PASS's peak and on the cell
potential when FAST falls.

The table multiplies one run at tt by the number of runs that the CI run of
7e90f22 made (same design as 0fb6470), so it is a rough estimate. Only the
channel and the first three benches were timed with the machine otherwise
idle, and it does not square with the 41 minutes of CI on 314b9b7, whose
channel configuration must then have spent less than 389 s a channel run, so
it shows shares rather than a total.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU a run
     - CPU in all
   * - channel
     - 33
     - 389 s
     - 12,800 s
   * - potential
     - 102
     - 23 s
     - 2,300 s
   * - copy
     - 23
     - 85 s
     - 2,000 s
   * - loops
     - 12
     - 120 s
     - 1,400 s
   * - standby
     - 33
     - 40 s
     - 1,300 s
   * - channel_ramp
     - 3
     - 317 s
     - 950 s
   * - startup, model, psr, supply, noise, flow
     - 20
     -
     - about 2,000 s
   * - faults
     - 15
     -
     - about 1,300 s
   * - leaf configurations
     -
     -
     - about 7,000 s

On that estimate the channel bench is about 40% of CI's work, and it alone
would fill most of the 30 minutes on 8 cores.

The CI run of 43dfbad (``.ci/run`` on a clean clone, 6244 s in all, its
first 35 minutes beside ``make crossings``) shows the same picture. The leaf
configurations ended after 46 minutes. The channel configuration spent
5320 s in its rows and 854 s in its faults, where the faults on the bias's
start-up (852 s) and on the trim DAC (728 s, the model bench at three
corners) ran last, nearly alone. Of its 33 channel runs, the first eight
took 1180 to 1294 s each beside the crossings, and the twenty that started
after the leaf configurations had ended still took 560 to 730 s each, about
eight at a time, against 389 s for one run alone. With every core busy a run
takes about half as long again.

In a 200 us window of the channel deck at tt, ngspice took 3002 time points
and 7780 Newton iterations in 46 s, 70% of it loading the devices. The channel
holds 763 MOS devices, 274 of them in the WE amplifier and 181 in the trim
DAC, because every drawn finger is extracted as its own device.

What was tried
--------------

Each of these ran on a scratch copy of a signoff run folder, at tt.

- KLU in place of Sparse: 45 s against 52 s for the 200 us window. A full
  channel run with KLU ended without printing its figures, which was not
  followed up.
- ``set xtrtol=7``, which undoes the trtol of 1 that ngspice forces when XSPICE
  devices are present: 326 s against 389 s for the whole run, but the last
  trim decision changed (code 30 against 29, offset -0.36 nA against
  2.11 nA). The comparator's decisions already depend on the step limit, so
  this was not taken.
- ``.option bypass=1``: more iterations (8802 against 7780), no gain.
- Merging the parallel fingers of equal terminals in the extracted netlist of
  the WE amplifier (a timing experiment only, not a circuit): 30.4 s against
  46 s for the window, and 22.4 s with the trim DAC's too. The drawing can't
  simply use wider fingers, because the tail's 57 units of 0.5 um and the
  fold sources' 34 units of 4 um are ratioed to single units in the bias, and
  a wider finger falls in another model bin.
- A deck that runs the channel only until DONE at a 250 ns step limit, for the
  rows on the charging phase: it still took 11,659 time points, because the
  truncation error, not the limit, sets the step while the cell charges. With
  the tt samples moving to it too, it saved almost nothing, so it was dropped.
- Each operating point of the potential and loops benches goes through
  dynamic gmin stepping: 12 s for the potential bench's one operating point,
  and nine operating points of about 8.5 s in each loops run, against about
  1 s for each AC sweep. A nodeset of every node, taken from the solution,
  brought the operating point to 0.6 s, but nodesets on the named nets of the
  top or of any one block did not help, and neither did gminfactor, itl1 or
  noopiter. Source stepping alone took 4.2 s but, with fewer steps, failed and
  printed a wrong operating point without an error, so it was not taken.

What would meet it
------------------

Thirty minutes needs the channel run below about 150 s and the rest of CI
halved. The largest lever found is the device count of the WE amplifier and
the trim DAC, which needs their ratioed units redrawn around wider fingers
with the bias units to match, and their rows run again.
