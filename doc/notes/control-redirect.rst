Comparisons read as output redirects in bench control blocks
============================================================

In an ngspice .control block, ``>`` inside an ``if``, ``while`` or ``let`` line
is taken as an output redirect. The channel bench stopped with "ambiguous output
redirect" and left its trim-code figure empty.

Fix: the benches use ``gt``, ``le`` and the other word operators in control
blocks.
