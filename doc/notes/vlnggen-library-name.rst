vlnggen library lands as a hidden file
======================================

``ngspice vlnggen`` names the shared library after the base name of its first
source. For SystemVerilog sources that base name came out empty, and the library
was written as ``.so`` in the build folder, where the channel bench did not find
it.

Fix: the Makefile checks for ``build/logic/.so`` after the build and renames it
to ``tousca_sar_cosim.so``. A build that leaves no library stops make.
