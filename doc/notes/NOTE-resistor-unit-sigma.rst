A 1.000 kOhm unit of 5.73 um just misses 0.25 %
=================================================

The first unit chosen for the gain steps was res_high_po_5p73 with L = 16.35
um, the length that gives 1.000 kOhm at tt. From the kit's mismatch model it
spreads by 0.253 % (1 sigma), above the 0.25 % that the I/Q gain match needs
of one unit.

Cause
-----

The kit splits the unit into a head and a body, each with its own draw. The
body varies by 0.0206/sqrt(W L) and the head by 0.063/sqrt(W), so the head
does not improve with length. At W = 5.73 um, the widest of the kit's
widths, the head alone is 1.55 Ohm of the 2.53 Ohm sigma. A longer unit
adds body resistance faster than it adds sigma, so the relative spread falls
only slowly with L at this width.

Fix
---

The unit is L = 17 um, 1.036 kOhm at tt and 0.247 % from the model. A
scratch deck of 400 separate units at tt (not kept), run with seeds 1 and 2,
gave 0.236 % and 0.230 %. The 16.35 um unit gave 0.242 % and 0.235 % in the
same runs, so the short simulation alone would have passed it. The area is
97 um2, 4.5 times that of the 2.85/7.52 unit. The 36 units of ``dac_ref``
use the same unit, so Iu still tracks 1/Rin.
