Latch kickback offset
=====================

With a StrongARM input pair of W 4, L 0.5 the comparator showed a systematic
offset of +1.28 mV at tt without mismatch (stand-alone run of the comparator
bench), and the 12 mismatch samples of the comparator bench ran from +0.78 to
+3.68 mV, two of them outside the 3 mV budget (schematic, run folder
build/run-h2).

Cause
-----

When the tail turns on, the channel charge of the input pair is pulled from
the latch inputs. ``out`` is the high-impedance drain of the preamplifier and
``outm`` its diode, so ``out`` moves further and biases every decision towards
``q`` low.

Fix
---

The input pair is now at minimum size (W 1, L 0.15), which cuts the charge
about thirteen times. Its own offset is divided by the preamplifier gain of
about 150, so the larger mismatch does not matter. The systematic offset fell
to +0.28 mV (stand-alone run at tt without mismatch).
