Extraction before the merged netlist exists
===========================================

Once every configuration named its leaf's merged netlist in the ``extracted``
key, a clean build failed at the first leaf: ``signoff extract`` reads the
whole configuration and refuses one whose extracted file is not there, and
that file is what the extraction is run to make. The working tree had hidden
it, because its merged netlists were already built.

The Makefile now extracts from a copy of the leaf's configuration with the
``extracted`` line taken out (``build/extracted/CELL.toml``). The clean-clone
CI run of dda0e87 built every merged netlist this way and signed off on them.
