Comparator output latch with no defined state
=============================================

The NOR latch behind the StrongARM had no reset. Out of an operating point it
could sit balanced at mid-supply with both halves conducting, and CMP, an output
port, had no defined level while EN was low. The first supply figure (89.7 uA at
tt) held about 18 uA of that crowbar current. With the latch as it was, the
standby bench gave up to 53 uA with EN low at ff_hot, in 7 of 20 mismatch
samples over tt and ff_hot, and CMP at 1.9 V.

Fix: the CMP side of the latch is a three-input NOR whose third input is CMP_EN
inverted, so CMP is held low and its complement high whenever CMP_EN is low.
CMP_EN stays high from the first strobe to the falling edge that reads the last
decision, so every decision is still held until it is read. The supply bench
then gave 71.5 uA at tt, and the standby bench 0.69 nA at tt and 87.6 nA at
ff_hot, all on the schematic.
