Mirror core layout
==================

``tousca_mirror_core`` (``circuits/tousca_mirror_core.spice``) holds MP_PASS,
MP_COPY, MP_CAS and the cascoded NMOS mirror. ``layout/tousca_mirror_core.tcl``
places the kit's generated devices in Magic, one gate finger per cell, and
wires them with plain paint; ``make build/layout/tousca_mirror_core.gds``
writes the GDS. The block is 116.8 um by 72.0 um (8410 um2).

The core is drawn at the top left of the picture of the drawn leaves
(``drawn_leaves.png``, beside this file).

Floor plan
----------

- Top: MP_PASS (A) and MP_COPY (B), 16 fingers of w = 8, l = 16 in four rows,
  ABBA, BAAB, ABBA, BAAB, with a dummy finger at each row end. The centroids
  coincide, and a mirror about the middle line swaps A and B. The n-well has
  an n+ ring to VDD and an n+ tap line along the middle line, which keeps
  every p-diffusion within 15 um of a tap (LU.3).
- Bottom left: the cascodes xmn_inc (A) and xmn_outc (B), w = 10, l = 1.
  Bottom middle: xmn_in (A) and xmn_out (B), w = 10, l = 4. Each group is two
  rows of eight, ABBAABBA over BAABBAAB, with end dummies and a p+ ring to
  VSS. VSS is the only net on the substrate.
- Bottom right: MP_CAS (lvt, 2 fingers of 10 by 1) in a tongue of the
  array's n-well, with its own n+ ring tied to the array's ring.

Dummies have gate, source and drain on their ring's rail; the schematic lists
them (xmp_dum, xmn_dum, xmn_dumc) with their drawn junction areas.

Metal2 buses run along each row, metal3 straps at the sides join the rows,
and metal4 bars feed VDD and VSS at the middle of their straps. Ports are
labelled in the top cell: GATE, WE and CD on metal3 at the upper edge, VBC and
OUT on metal3 at the lower edge, CASG on metal2 at the right, VDD and VSS on
the metal4 bars.

Source straps
-------------

A source resistance 640 ohm higher in MP_COPY than in MP_PASS costs 2.8% of
copy gain at 4.4 uA, so layout's 0.2% allows about 46 ohm of difference.

Hand estimate with the kit's sheet and contact resistances (``sky130A.tech``,
typical: metal2 0.125 ohm/sq, metal3 and metal4 0.047 ohm/sq; per cut licon on
p+ 585 ohm, mcon 9.3, via1 4.5, via2 and via3 3.41), counting cuts in the
written GDS:

- each finger's source: 23 licon, 22 mcon along the 8 um strip and 6 via1
  to the bus, 26.9 ohm; 8 fingers in parallel, 3.4 ohm;
- metal from the VDD pin: metal4 bar, 16 via3 per strap, metal3 straps,
  20 via2 per row and the 2.2 um metal2 bus, about 1.0 ohm.

Each device sees about 4.4 ohm from the VDD pin. The network is symmetric
under the mirror that swaps A and B, so the difference is zero, and even the
whole 4.4 ohm would move the copy gain by 0.02%. The NMOS mirror's VSS is fed the
same way, about the middle line between its two rows. Extraction here is
capacitance only, so these figures are not checked by a tool.

Checks
------

In the CI run of commit d6b8f56, ``signoff run signoff/tousca_mirror_core.toml``
found no violation in KLayout's deck nor in Magic's full rules, matched 10
devices and 8 ports, and held core_copy_gain at -0.37% (ff_hot) with the
extracted core in the whole channel, where the control amplifier, the trim DAC
and the comparator were extracted too. The planted fault
``tests/faults/layout_copy_finger_as_pass.patch`` (one MP_COPY finger typed
as MP_PASS) is caught by lvs. Antenna and density rules were not run.

``make doc/drawn_leaves.png`` redraws the picture from the built GDS.
