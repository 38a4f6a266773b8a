Failed measures read as a trimmed channel
=========================================

Case 16 of the design review found that the ``channel`` bench started
``waiting`` and ``after`` at 0, so a failed ``meas`` gave ``vos_after_mv``
= 0 and passed the offset rows.

Cause
-----

ngspice keeps the old value of a failed ``meas``. A start value of 0 is a
perfect trim. A short deck run here with ngspice 45 also showed that an
``avg`` or ``integ`` window wholly after the end of the run returns 0 with
no error, and one that runs past the end is clipped to it. A sentinel alone
therefore does not catch a window outside the run.

Fix
---

* ``waiting`` and ``after`` start at 1 kV, which the output cannot reach,
  and the deck fails when either is still there.
* The channel's timeline (windows, code read, ``done`` deadline, tone and
  run length) is given once as ``.csparam`` values at the top of the bench.
  After the transient every window is checked against the last time point
  and for its order before anything is measured.
* ``tests/benches.test`` runs the deck against the ideal stand-in with the
  residual window at 40 us in a 28 us run, with a window reversed and with
  the offset measured on a missing vector. Each must fail the deck with no
  figure.
