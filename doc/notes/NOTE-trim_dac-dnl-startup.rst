Trim DAC DNL and the start-up
=============================

The ``dac_dnl`` bench over 100 seeds at tt gave a worst DNL from 0.038 to
0.361 LSB, and 2 seeds were above the 0.3 LSB limit. The 12 seeds of the
mismatch row stay below it (0.212 LSB at worst).

We doubled the unit length (W 1, L 20, with MD and the half unit alike). The
100 seeds then reached 0.195 LSB at worst, the trim range, the reference margin
and the supply current held, and the channel bench, which starts from its
operating point, ended at codes 41 and 22 as before. A copy of the channel bench
that starts from a 1 us supply ramp, as the start-up bench does, ended at code
56 instead of 41 with 3.35 mV left at tt (schematic).

Cause
-----

``iu`` comes up with vdd and is pulled down by Iu alone (about 0.26 uA) through
the gate capacitance of the 64 units and MD. After the supply ramp it came
within 10 mV of its final value at 13.5 us with L 10 and at 33.9 us with L 20
(copy of the start-up bench with ``iu`` saved, tt, schematic). With L 20 the
first trials of the search ran on unit currents well below Iu.

First status
------------

The units stayed at L 10. The channel benches now start from a 1 us supply
ramp, and ``channel`` and ``channel_neg`` end at codes 41 and 22 at all five
corners with at most 0.25 mV left (``signoff sim`` of a ramped copy of the
channel benches, schematic). ``iu`` is still settling while the first trials
run, so longer units need more current in the bias diode first, for example
MD as several units fed by as many copies of M10 in ``dac_ref``.

Second fix
----------

The units are now W 1, L 20, and the bias diode is eight units fed by eight
copies of M10 in ``dac_ref``, so 8 Iu pulls ``iu`` down after the ramp. It
settles by 5.3 us to 7.1 us over the corners, and the worst trim error that
the settling leaves at a decision is 1.3 uV (ss_hot), which the row
``iu_decision_error`` now judges. The 100 seeds at tt give 0.017 to 0.139 LSB.
The notes on the DNL over 100 seeds and on the unit current settling before
the search record the attempts.
