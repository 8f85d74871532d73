WE amplifier tail current high at ss
====================================

The kit scales its ss threshold shift with the total width of an instance, so a
narrow tail reference and a wide tail device did not mirror 1 to 1 at ss_cold.
The tail came out about 8% high and starved the folded cascode branches to
0.04 uA.

Fix: the reference and the mirrored devices are built from the same 4/4 PMOS
fingers, and the tail was cut to 76 fingers. The cascode branches carry 0.49 uA
at ss_cold.
