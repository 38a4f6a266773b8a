Model bench stalled in its DC sweeps
====================================

The first ``model`` bench ran its block deck in about 17 s in plain ngspice,
but under ``signoff sim`` at tt it had not finished the closed-loop DC sweep
after five minutes.

Cause
-----

signoff starts ngspice with the kit's compatibility mode (``hsa``). In that
mode every point of a DC sweep of the closed loop with the extracted core
fell back to gmin stepping. A sweep of the source over +/-70 mV in 1 mV
steps took 38 s with 282 gmin steppings, and one over +/-0.2 V, which drives
the outputs into the rails, did not end within 100 s. The same points as
separate operating points, each started from the one before, took 1.7 s
for all five.

Fix
---

- The preamp's trip point comes from three operating points within 1 mV of
  zero, where the preamp is linear.
- The output common mode, the offset, the swing and the compression come
  from seven operating points of the closed loop (0, +/-26.5 mV, +/-53 mV
  and +/-0.3 V at the source), each set with ``alter``.
- The vectors that collect them are made before the first analysis, so they
  live in the ``const`` plot and keep their values across the operating
  points.

The whole bench now takes 16 s of CPU time at tt, most of it in
the two ngspice runs.
