FAST clamp replica out of ratio
===============================

The clamp that holds MP_PASS under 40 uA while FAST is high compares GATE with
a replica of MP_PASS. A narrow replica (W of 1.05 to 2 um at the pass device's
length) did not keep its current ratio to the 64 um device: MP_PASS reached
41.5 uA at tt and 58 uA at ff_hot.

Fix: the replica is four fingers of the pass device in series, which keeps the
finger geometry and so the ratio. MP_PASS then peaked at 16 to 35 uA over the
corners in the block bench.
