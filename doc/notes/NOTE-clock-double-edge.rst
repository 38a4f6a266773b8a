Clock seen twice by the trim logic
==================================

The first whole-channel run at tt raised ``done`` at 9.5 us instead of
15.5 us, and the search ended at code 39 with 0.93 mV left for +5.1 mV
planted.

Cause
-----

The adc bridges in front of the logic had an unknown band from 0.8 V to
1.0 V. The bench clock has 2 ns edges, so at the channel's time step every
rising edge went from 0 to x and then to 1, and Icarus took both steps as
rising edges. The wait and the search then ran at twice the clock rate, and
each bit was decided half a period after it was set. The logic's own smoke
deck ran with a 10 ns step that skipped the unknown band, so it did not
show the fault.

Fix
---

The bridges in ``benches/trim_sar.inc`` now switch at one threshold of
0.9 V with no unknown band. The same channel run then raised ``done`` at
15.5 us and ended at code 41, with 0.15 mV left.
