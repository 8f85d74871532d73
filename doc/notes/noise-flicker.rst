Input-referred noise above the stretch row
==========================================

The first channel gave 345 pA at tt, 331 pA at ss_cold and 362 pA at ff_hot
from 1 Hz to 1 kHz, against the stretch row's 250 pA. The control amplifier's
input pair was the first suspect, but a per-device breakdown of the noise bench
at tt (each device's own noise, integrated and referred to the input) ranked it
low:

.. list-table::
   :header-rows: 1

   * - Devices
     - Block
     - pA each
     - Kind
   * - xin_we, xin_ref
     - WE amplifier input pair
     - 148
     - flicker
   * - xmn1, xmn2
     - control amplifier mirror
     - 124
     - flicker 120, thermal 34
   * - xmn_in, xmn_out
     - copy mirror
     - 121
     - mostly flicker
   * - xload_we, xload_out
     - WE amplifier loads
     - 52
     -
   * - xmn_ik, xmn_k
     - keep-alive sink
     - 48, 42
     -
   * - xmp1, xmp2
     - control amplifier lvt pair
     - 27
     -

The control amplifier's noise came from its NMOS mirror, whose gm is 0.84 of
the pair's. Enlarging the lvt pair alone (96/6 to 384/6) together with the
WE pair below gave, on the schematic, 267 pA at tt, 266 pA at ss_cold and 276 pA at ff_hot, still
a miss.

Fix: each side of the control amplifier's mirror is two w=16 l=20 devices in
series, because a longer mirror device refers less flicker noise to the input,
and the kit's models stop at l=20. The cascode bias device went from 0.5/10 to
0.42/16 so that the stacked mirror stays saturated. The WE amplifier's input
pair went from 128/0.5 to 256/4 (1024 um2 each, still in weak inversion).
Bias currents are unchanged. The noise bench (``signoff sim``, one run a corner, on
the schematic) then gave 225 pA at tt, 215 pA at ss_cold and 238 pA at ff_hot,
and the same with the mirror core extracted. The control loop's crossover fell from about
4.5 MHz to 1.7 MHz with 65 degrees or more, and the 3-sigma potential error
fell from 3.6 to 2.2 mV. The copy mirror (xmn_in, xmn_out) is now the largest
contributor and the next place to look for margin.
