Gain spread from the resistor unit
==================================

The first sign-off run on the schematic measured the channel's tone gain
over 12 mismatch seeds at tt between 9.17 and 9.61 from the source. One seed
fell 3.7% below 10 Rin/(Rin + Rs), so the channel bench failed it and the
offset row lost that sample.

Cause
-----

Rin and the ten Rf units were res_high_po_1p41 devices of L = 3.135 um. A
fixed-seed run of single units at tt gave 12.1 Ohm (1.2%, 1 sigma) for that
unit, so Rf/Rin spread by about 1.3% and a 3% window is crossed near 2.5
sigma. The open-loop gain, then 60 dB, added another 1.1% of systematic
error.

Fix
---

The unit is now res_high_po_2p85 with L = 7.52 um, which is 999.8 Ohm at tt
and 0.6% (1 sigma) over the same seeds, in both ``feedback`` and the string
of ``dac_ref``, so the trim reference still tracks Rin. The body terminals of
``feedback`` now go to the global ground, which is the substrate, instead of
the driven end of each chain. With the new unit the 12 seeds at tt gave a
tone gain ratio from 0.977 to 0.996 and a trimmed offset of at most 0.28 mV
(``signoff sim ... channel --corner tt``, run folder ``build/run-rt``, on the
earlier OTA).
