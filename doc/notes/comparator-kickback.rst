Comparator decisions flipped by kickback
========================================

The first comparator drove the StrongARM straight from the 330 kOhm preamplifier
loads. When the latch fired, its input pair's drains fell by the full supply and
pulled the preamplifier outputs through their gate-drain capacitance. The side
that discharged first kicked its own gate hardest, and 15 mV at the preamplifier
output was not enough to hold the decision (tt, comparator bench, 2 mV steps).

Fix: a 1 pF MIM capacitor on each preamplifier output. The kick is now a few
millivolts of common mode, and the settling time constant (0.33 us) is still far
inside the 3 us between the enable and the first strobe.
