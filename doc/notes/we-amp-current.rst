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
the margin there falls with the pair's current rather than rising, because the
GATE pole is the one that holds the loop's phase.

Attempt 1: tail and fold sources halved
---------------------------------------

Tail 38 units (9.5 uA), fold sources 23 units each (5.75 uA), cascode branches
about 1 uA at tt. Schematic, every other leaf as in the project:

========================  ===========  =============
figure                    tt           ss_cold
========================  ===========  =============
we_pm_deg, open WE        52.9 deg     see below
WE crossover, open WE     18.1 kHz
tone_1k_na                0.156 nA
========================  ===========  =============

The open-WE margin at tt fell from 71.3 to 52.9 degrees, close to the 52
degrees that ss_cold must keep before mismatch, so halving the pair alone does
not carry the cut.
