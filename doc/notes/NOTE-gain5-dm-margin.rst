Differential-loop margin at a gain of 5
=======================================

With Rf cut to five units a side for a gain of 5, a copy of ``dm_loop``
with ``ota_core`` on its schematic gave a DM phase margin of 50.9 deg at
ff_cold, 55.1 deg at tt and 55.4 deg at ss_cold, against the 55 deg row and
the 60 deg budget of the gain steps. The crossing rose from 7.5 MHz at a gain
of 10 to 12.6 MHz at tt.

Cause
-----

The DM noise gain falls from about 10.5 to 5.76, so the loop gain at every
frequency is 1.8 times higher and the crossing moves towards the second
pole. Cc was sized for the noise gain of a gain of 10.

Fix
---

A second Miller capacitor C3 (C4), 1.23 pF or 0.83 Cc, is switched in beside
C1 (C2) at a gain of 5 only, in series with its own Rz, R3 (R4), of one
1 kOhm unit. With the switch's on resistance of about 0.2 kOhm at tt this
gives Rz Cc/C3, so both branches have the same zero. The switch M49 (M50) is
a pfet_01v8_lvt of W = 30 um, L = 0.35 um at the stage-1 side, driven by
``lowgain_n`` from the rails. The same copy of ``dm_loop`` then gave 65.6 deg
at ff_cold and 68.5 to 71.3 deg at the other corners, and the margin at a
gain of 10 with the switch off moved by at most 0.04 deg.
