DAC reference device outside the model bins
===========================================

The 80 nA reference and sink of the trim DAC were first drawn as nfet_01v8 with
w=1 l=25. ngspice stopped with "could not find a valid modelname", because the
kit's nfet_01v8 bins do not cover that width at that length.

Fix: w=0.8 l=20 keeps the W/L of 0.04 and lies inside a bin. Long devices in
this design stay at 20 um or less.
