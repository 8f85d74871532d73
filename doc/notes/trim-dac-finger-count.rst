Trim DAC steps and the finger count
===================================

The model bench fits each trim bit's weight from single-bit runs on the
transistors. Per unit finger the bits do not weigh the same: at ss_cold bit 0
(one finger) gave 1.50 nA and bit 5 (32 fingers) 1.654 nA a finger, and at
ff_hot it ran the other way (3.71 against 3.47 nA). Each bit is one
instance with nf fingers, and the kit's model does not give it exactly nf times
the current of one finger. The error adds up at the major carry (code 31 to
32), where the worst step came out 0.42 LSB large at ss_cold and 0.27 LSB
short at ff_hot, in the CI run.

The row trim_dac_dnl held every step within 0.75 LSB, which the offset
budget's 2.5 nA of DAC step error allows at every corner. When the DAC was
drawn, every bit was built from equal single-finger instances, which removes
the effect (see the note on the trim DAC's units).
