Gain error at 26 dB
===================

At ff_hot the gain from the pins read -0.039, -0.052 and -0.082 dB against
5, 10 and 20 (``signoff sim signoff/tapvane.toml gain_steps --corner ff_hot``,
extracted core). A straight line in the noise gain fits them as -0.25 %
plus NG/2900, which suggested a gain-independent error beside the loop gain.
The mean at 26 dB left too little room for 12 mismatch seeds within 0.1 dB.

Cause
-----

We ran the same deck with ``ota_core`` replaced by a differential VCVS of
gain 1e7 (a scratch copy, not a bench of the project). The errors fell to
-0.0001, -0.0003 and -0.0007 dB, so the resistors and switches add nothing
that depends on the gain setting. The constant term of the fit is A0's own
dependence on the load. Stage 2's gain is gm2 (ro13 || ro15 || RL), and RL is
the 10 kOhm load in parallel with the feedback path, about 6, 11.5 and
22 kOhm at gains of 5, 10 and 20, so A0 is lowest at the lowest gain. The
operating point at ff_hot showed stage 1 at only about 145 kOhm, because
the cascode M44 (L 0.5) had an intrinsic gain of 5.6 at its small VSD,
about VSG13 - VSG11.

Fix
---

A0 is raised in ``ota_core`` by cascoding the input pair (the note Gain of
the OTA core at ff_hot gives the change and its runs). No gain-independent
term is left to remove.
