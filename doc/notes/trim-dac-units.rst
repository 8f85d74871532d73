Trim DAC units, reference and switches
======================================

The trim DAC is built from one unit, a single-finger pfet_01v8 of 2 um by
20 um, repeated 63 times for the bits, 32 times for the reference diode and
4 times for the feed of the fixed sink. The major carry (code 31 to 32) holds
the mismatch of all 63 units, so the unit was sized for it. A short
mismatch run on one unit at 2.5 nA gave 4.5% for the old 0.42 by 10 um unit
and 1.6% (2.1% at ss_cold) for 2 by 20 um, which puts the major carry near
0.16 LSB sigma. A longer unit would have been smaller still, but the kit's
models stop at l = 20 um in the simulations that signoff runs (l = 40 gave
"could not find a valid modelname").

The reference leg used to take 1 uA from the bias into a PMOS diode and 1 uA
more into an NMOS diode to make its 80 nA. The bias now sinks the 80 nA
directly from the 32-unit diode. Its output device was first sized by the
plain ratio of W/L to the beta multiplier's xn1 (w = 1.6 um), and the step came
out 2.06 nA instead of 2.5 nA, because one narrow finger carries less current
per square than xn1's 10 um fingers. It is 1.95 um, set by simulation.

In the first drawing the off-switches were NMOS to ground. Each source node
then swung from ground to 1.3 V as its bit turned on, and with about 150 fF of
wiring on the bit 5 node the charge taken from OUT stretched the calibration
to 0.827 ms. The PMOS off-switch to ground leaves the node near |VTP| while
off, and calibration returned to 0.810 ms.

The DAC draws 0.65 uA from its own supply at tt and its 80 nA fixed sink
takes 80 nA more from OUT, about 0.73 uA against the 0.6 uA line of the supply
budget (it drew 2.6 uA before). The pedestal cancel is 0.40 uA of it and
follows I_K. The six bits always draw their 157.5 nA, since an off bit is
steered to ground, and the reference leg and the sink's feed take 80 and
10 nA. Halving the reference current was not taken: at ss_cold the reference
node took about 300 us after EN to settle in a schematic transient, against
the first trial at 680 us.
