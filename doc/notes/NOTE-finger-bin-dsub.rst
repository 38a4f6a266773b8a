Fatal model check with two fingers
==================================

While the mirrors were being matched by finger count, the CMFB tails were drawn
as nfet_01v8 with W = 4, nf = 2 and L = 1. ngspice stopped the operating point
with ``Fatal: Dsub = -0.197221 is negative`` in ``nshort_model.21`` of that
instance, and no analysis ran.

Cause
-----

The finger width of 2 um at L = 1 um selects a model bin whose parameters give
a negative Dsub when the instance is split into two fingers. The single-finger
device of the same finger size (M4 at that time) simulated without complaint.

Fix
---

Every device in the amplifier is drawn as one finger (nf = 1) with its junction
areas computed for that finger. Ratios come from widths of 5 um or more, which
also keeps the narrow-width error out of the mirrors.
