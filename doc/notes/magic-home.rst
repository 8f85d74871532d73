Magic crashes with no HOME
==========================

The first CI run on a clean clone, with HOME unset, stopped every channel bench
with "magic exited with -11" in signoff's extraction of the mirror core. Magic
segfaults when HOME is unset or empty, both when make writes the GDS and when
signoff extracts it.

Fix: .ci/run gives the tools a HOME under build/ when none is set, and the
Makefile runs Magic with the same stand-in folder that xschem uses. The next
clean-clone run passed.
