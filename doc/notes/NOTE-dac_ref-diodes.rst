PMOS diodes in the trim path
============================

The first cut used pfet_01v8 for the error-amplifier mirror in ``dac_ref`` and
for the bias diode and units in ``trim_dac``. At tt the mirror diode took
1.15 V and the bias diode 1.21 V at 0.2 uA (stand-alone operating-point deck,
schematic). At ss_cold this leaves no drain headroom for the error-amplifier
pair or for M10, which pulls Iu out of the bias diode.

Fix
---

These diodes and the devices they mirror into are pfet_01v8_lvt. At tt the
bias node ``iu`` now sits at 1.01 V, and at ss_cold at 0.71 V. The switch
sources stay at or below 1.02 V, which leaves the units at least 0.60 V of VSD
at ss_cold (same decks).
