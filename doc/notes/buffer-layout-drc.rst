Buffer layout: first DRC run
============================

The first DRC run of tousca_buffer (signoff run signoff/tousca_buffer.toml
--only drc) gave three faults. LVS matched on the first extraction.

Cause and fix, one fault at a time:

- met1.6 (metal1 area) on the four power-down switches of 0.15 um length. Their
  gate is taken from one contact only, and the generator's metal1 over the other
  contact is smaller than 0.083 um2. The unused pad is now widened to 0.4 um.
- capm.11 (1.34 um from a MIM to unrelated metal3) between xgate and the BUF
  port track below it. xgate was moved up by 0.5 um.
- met3.3c (wide metal3 spacing) in the 1.14 um gap between the two columns of
  xmiller units, where the BUF track left a narrow notch between the plates.
  The gap is filled with metal3, which joins the bottom plates, both on BUF.

The next run passed in both decks.

Note that a Tcl procedure of the layout script must never take the name of a
Tcl command. A procedure called switch replaced Tcl's own switch inside the
kit's generators, and Magic stopped with "wrong # args" at the first device.
