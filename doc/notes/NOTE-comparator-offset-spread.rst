Comparator offset over its budget
=================================

The comparator's budget is 3 mV at its inputs as the mean plus 3 sigma
(Tapvane architecture, Budgets). With the first preamplifier, whose four
devices were all 80 um2 of lvt, the 12 seeds of the comparator bench ran from
-0.22 to +2.38 mV with a mean of +0.76 mV and a sigma of 0.95 mV, which makes
3.6 mV (``signoff sim`` of ``comparator`` at tt with 12 samples, schematic).

Cause
-----

- The kit's Vt mismatch coefficients are 5.46 mV um for nfet_01v8_lvt and
  10.9 mV um for pfet_01v8_lvt, against 3.36 mV um for nfet_01v8. At 80 um2
  and a mirror gm of half the pair's, the pair and the mirror each gave about
  0.87 mV of sigma by hand, 1.2 mV together.
- The latch's input pair draws charge from ``out`` when the tail turns on, and
  ``out`` has a few tens of fF against the mirror gates on ``outm``. This gave
  +0.24 mV without mismatch (copy of the comparator bench with a ramp ten
  times slower, tt).
- The rest of the mean belongs to the 12 fixed seeds. Their draws put the
  sample mean about half a sigma above the offset without mismatch, so that
  part shrinks with the sigma.

Fix
---

- The pair is nfet_01v8 at the same W 20, L 4. Its VGS rises to 0.70 V at
  ss_cold, so M5 and M7 were widened to W 8, which leaves the tail at 0.20 V
  against a VDSAT of 0.11 V.
- The mirror is W 40, L 8, four times the area at the same W/L, so ``outm``
  stays at 0.80 V at ss_cold.
- The latch has two dummies (MD1, MD2), copies of its input pair with drain and
  source on ``clkb``, which give the charge back as the tail turns on.

The 12 seeds now run from -1.12 to +1.58 mV, with a mean of +0.20 mV and a sigma
of 0.70 mV, so the mean plus 3 sigma is 2.31 mV. Over 100 seeds they run from
-1.42 to +1.68 mV, with a mean of +0.13 mV and a sigma of 0.68 mV (2.16 mV). Without mismatch the offset is
0.00 mV on the slow ramp at tt and within -0.02 to +0.08 mV on the bench's own
0.1 mV grid at the five corners. Each preamplifier input now loads the
amplifier with 0.21 pF at 1 MHz (0.17 pF before, one input driven). The
preamplifier's pair VGS of the plan (0.6 V at most, in lvt) no longer applies,
and the tail margin above stands in its place.
