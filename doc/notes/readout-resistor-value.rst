Readout resistor 20% high
=========================

The first readout resistor used ten res_high_po pieces of w=0.69 l=50, taken as
72 squares at 325 Ohm. The kit's model gives 317 Ohm per square on the body plus
a head resistance at each end, and the psr bench measured 241 kOhm at tt. That
would put OUT at 0.34 V at 4 uA and typical process, and below the mirror's
0.3 V floor with the high resistor corner.

Fix: the pieces are l=41.2, which the same bench measures at 199.3 kOhm.
