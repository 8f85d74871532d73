Device probe lost in the extracted core
=======================================

The channel bench read the MP_PASS current with a device probe
(@m.xdut.xcore...xmp_pass). Once the mirror core was drawn, every bench
simulated its extracted netlist, where the devices are renumbered fingers, and
ngspice stopped at tt, ss_cold and ff_hot with an invalid right-hand side for
that probe.

Fix: the pass current is taken as what leaves WE, the cell current from the
bench's meter plus the keep-alive sink, which stays schematic. Checked against
the probe on the schematic at tt, the two peaks agreed within 0.001 uA (28.0981
against 28.0988 uA).
