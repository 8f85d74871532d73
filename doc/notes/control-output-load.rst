CE loop margin with a smaller output load
=========================================

The control amplifier's PMOS output load carried 8 uA, although CE only has to
source current while a double layer discharges. In the channel transient at tt
CE sourced more than 0.5 uA only for about 7.5 us after enable, and never more
than the load's own current. The load was cut first to 2 uA, and the open-WE
CE loop then fell to -8 degrees at tt (schematic). At open WE the output
device xmn6 runs on the load current alone, so its transconductance fell and
the output pole, driving the WE node's few picofarads through the cell's
2 kOhm, came down to about 1 MHz.

Fix: the load carries 3 uA, xmn6 is 8/1 instead of 32/1 so that the first
stage's output stays light, and the zero resistor is about 117 kOhm instead of
30 kOhm, which puts the zero near 0.7 MHz. The schematic then gave 66 degrees
or more at every corner. The amplifier draws 8.4 uA instead of 13.4 uA.

Drawn and extracted, the amplifier lost about 7 degrees against its
schematic, with 58.6 degrees left at ff_hot and open WE. Most of it is the
36 fF of wiring on the first stage's output node (about 4 degrees), and the
pair's drains and tail cost 1 to 2 degrees each. A larger zero resistor
raises the crossover and a smaller one gives up more phase than it wins, so it
was left there. Shortening that node, with xmp4 placed beside xmp3, is the way
to win it back. The CE loop's gain at 1.6 kHz also follows xmn6's
transconductance into the few-kOhm load, and fell from 56.9 dB to 53.4 dB at
tt (50.3 dB at ss_cold, from a loop sweep outside the benches); the channel's
trimmed offset and its WE residual at the first strobe are the figures that
would show a shortfall there.
