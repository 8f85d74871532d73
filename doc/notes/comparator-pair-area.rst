Comparator pair area and its kick at DONE
=========================================

The comparator's trip point is now a row of its own, with ten mismatch samples
at each corner and the extracted cell. With the preamplifier pair at its old
16 um2 a side, the spread at tt came out about 1.9 mV sigma, and one sample
tripped at +4.4 to +4.6 mV at every corner against the 4 mV that the offset
budget gives the comparator. Nearly all of it came from the preamplifier, not
the latch. The earlier design had counted on 0.84 mV sigma for that pair, a
figure that one mismatch draw for both fingers of each side had hidden. Each
side is now two separate 8/4 devices, 64 um2, in an ABBA row with dummies, and
the worst of the 30 samples trips at -1.33 mV.

The larger pair takes more channel charge from its gates. When CMP_EN rises
OUT is kicked by about 1.5 mV, which is gone long before the first decision.
When CMP_EN falls at DONE, a channel run at tt showed OUT moving 0.5 mV up and
then 2.3 mV down within 2 us, back inside 1 mV of its final value 4.6 us after
DONE (the 200 kOhm and 30 pF on OUT). The calibration time, which counts until
OUT stays within 1 mV, went from 0.810 ms to 0.815 ms. The bias current that
the comparator stops taking at DONE moved the DAC's reference gate by 0.1 mV
in the same run.
