WE amplifier supply current
===========================

The WE amplifier drew 23.5 uA at tt, a third of the channel's 62.5 uA (supply
bench, 4 uA cell current). Almost all of it is the folded cascode: the tail
takes 19 uA (76 units of 0.25 uA) and the two fold sources 11.25 uA each (45
units), which leaves about 1.75 uA in each cascode branch. The bias, the
cascode bias and the clamp's VGS-over-R reference (off while FAST is low) add
about 1.5 uA.

The pair's transconductance into the 8 pF on GATE sets the WE loop's
crossover. At open WE the pass device runs on the keep-alive sink alone, and
the WE side of the loop is the cell's 1 kOhm in series with its 10 nF double
layer, whose zero sits at 16 kHz. The GATE integrator and the double layer
give two integrators below that zero, so the margin comes from how far above
16 kHz the crossover lies. The crossover follows the pair's transconductance
into the 8 pF, and the pair is in weak inversion, so every cut in the tail
current lowers the crossover and the margin with it. At ss_cold the keep-alive
sink falls to 0.27 uA, the pass device's transconductance with it, and the
crossover is lowest there.

Attempts
--------

Every figure below is from the schematic (every other leaf as in the project,
no mismatch samples), open WE (rct_we = 1e12) for the loop margin, and the
supply bench at tt for the channel current. The amplifier current is the
channel figure less the other blocks' 39 uA.

Attempt 1 halved the tail to 38 units (9.5 uA) and the fold sources to 23
units (5.75 uA), leaving about 1 uA in each cascode branch. The channel fell
to 51.7 uA, but the open-WE crossover came down to 18.1 kHz at tt and 14.3 kHz
at ss_cold, and the margin to 52.9 and 46.4 degrees. Mismatch took about 5
degrees more at ss_cold in review, so this attempt was dropped.

Attempt 2 cut the tail by a quarter to 57 units (14.25 uA) and the fold
sources to 34 units (8.5 uA), leaving about 1.4 uA in each cascode branch.

=========================  ==========  ==========  ==========  ==========
figure                     attempt 1   attempt 1   attempt 2   attempt 2
                           tt          ss_cold     tt          ss_cold
=========================  ==========  ==========  ==========  ==========
channel idd_ua (supply)    51.7                    57.1
amplifier current          12.7                    18.1
we_pm_deg, open WE         52.9        46.4        63.1        55.8
WE crossover, open WE      18.1 kHz    14.3 kHz    23.7 kHz    18.0 kHz
tone_1k_na (psr)           0.156                   0.162
error_mv (potential)                               0.018
pass_peak_ua (channel)                             26.8        23.8
fast_end_error_mv                                  -0.065      -0.100
calibrated_ms                                      0.814       0.814
=========================  ==========  ==========  ==========  ==========

At ff_hot attempt 2 gave 68.9 degrees at open WE (loops) and 245 pA of input
noise (noise bench, against 240 pA before), still inside the 250 pA stretch
row. The pair's noise rises as its current falls, so this row limits any
further cut of the tail at ff_hot as much as the margin does at ss_cold.

The potential error above has no mismatch in it, so it shows only the loop
gain. The 4 mV offset at 3 sigma of each amplifier is not in these runs.
