Model compression after the input cascodes
==========================================

``make records`` on the present cells (2026-12-26) stopped at ss_cold with
the model's output peak at 0.367 V where the record drives 0.5 V. The fits
of that run put K3 between 0.32 /V2 (ff_hot) and 1.78 /V2 (ss_cold),
against 0.05 to 0.32 /V2 before, so the model compresses its own output
well before the transistors do. The model's rows in CI (bandwidth and its
agreement with the transistors) are small-signal and still met.

Cause
-----

The fit reads the closed loop's cubic g3 at DC and places the compression
inside the loop, K3 = -g3 (1 + T0)/g1^3, with T0 = A0 beta. The input
cascodes raised A0 at ss_cold from 2,734 to 17,033, so T0 grew six times,
but the fitted g3 hardly moved: K3/(1 + T0) is 1.29e-3 before and
1.15e-3 after (``build/records/fits``, model bench at ss_cold). A cubic that
does not fall with the loop gain does not come from the output stage inside
the loop, and scaling it by (1 + T0) overstates the stage's compression by
the same factor. Which element gives it (for example the feedback
resistors' voltage coefficient) has not been run yet.

Fix
---

Not made yet. The compression must be fitted where it arises, which comes
with the model's fit at the gain steps. Until then ``doc/records.rst`` is
the record of the cells before the input cascodes, and ``signoff/pending``
lists it.
