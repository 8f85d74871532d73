Bias start-up sensing too weak at ss_cold
=========================================

The start-up circuit of the beta multiplier senses the core with an inverter
whose NMOS sits on the core's gate line. With a small sensing device the
inverter was too weak at ss_cold to switch the start-up branch cleanly.

Fix: the sensing NMOS (xsn) is the same size as the core's diode device (w=20
l=2, two fingers), so it sees the core's current density at every corner.
