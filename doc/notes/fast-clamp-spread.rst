Cell not charged within FAST at ss_cold
=======================================

The clamp that holds MP_PASS while FAST is high took its replica current from
the bias alone, a beta multiplier on res_high_po that falls to about 0.68 of
its typical current at ss_cold. GATE also sat 65 mV above the replica node
there, so MP_PASS carried 22.7 times the replica current instead of 32. The
clamp held MP_PASS at 12 to 14 uA, the cell stood at 0.559 V when FAST fell,
and the free loop then drove MP_PASS to 48 uA. The row on the FAST peak read
15.7 uA because it looked only while FAST was high. Raising the replica sink
to nine units gave 19.7 uA at ss_cold but 44 uA at ff_hot.

Fix: the replica now runs mostly on a VGS over R current (a weak-inversion
NMOS whose gate-source voltage is held across 630 kOhm of res_high_po), which
measured 0.774, 0.792 and 0.782 uA at tt, ss_cold and ff_hot, plus 0.25 uA
from the bias that offsets part of the resistor spread at the crossings. It is
switched with FAST and draws nothing otherwise. A 1 pF MIM on its drive node
stops it ringing. In channel bench runs on the schematic, one a corner, the
clamp now holds 21 to 30 uA at every corner and crossing,
the cell comes within 5 mV of 650 mV 150 us or more before FAST falls, and the
channel bench takes the MP_PASS peak from enable until DONE.
