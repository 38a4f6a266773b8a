Gain spread from a single Rin unit
=================================

With Rin as one resistor unit, short runs of ``gain_steps`` over 12 seeds
at ff_hot on the schematic read the gain at 20 between -0.108 and -0.046 dB
from nominal (sigma 0.019 dB), so 2 of 12 seeds missed the 0.1 dB limit
(Design review of the architecture, section Review of the signed-off gain
steps). The gain rows were then judged on nominal devices only, so none of
them failed.

Cause
-----

At 26 dB Rf is 20 units in series, so its sigma is su/sqrt(20), while Rin
was one unit at su = 0.247 %. Rin carried most of the gain's spread, and the
mean error at ff_hot (-0.082 dB, from the OTA's finite gain) left little room
for it.

Fix
---

Rin is now a 2 by 2 series-parallel array of the unit on each side, which
keeps the value and noise of one unit at half its sigma. The tap switches,
the Rin switch and ``dac_ref`` are unchanged. The rows ``gain_5_mismatch``,
``gain_10_mismatch`` and ``gain_20_mismatch`` hold every one of 12 seeds
within 0.1 dB.

We ran ``signoff sim signoff/tapvane.toml gain_steps --corner ff_hot
--samples 12 -j 2`` (extracted core, other blocks schematic) with the array,
and the same 12 seeds again with the single unit swapped back into the run
decks:

==========  ===========================  ===========================
Gain        Single unit, dB              Array, dB
==========  ===========================  ===========================
5           -0.068 to -0.019 (s 0.014)   -0.053 to -0.026 (s 0.010)
10          -0.077 to -0.032 (s 0.013)   -0.065 to -0.034 (s 0.009)
20          -0.106 to -0.066 (s 0.012)   -0.093 to -0.068 (s 0.007)
==========  ===========================  ===========================

The nominal errors did not move (-0.039, -0.052 and -0.082 dB at ff_hot,
-0.027, -0.038 and -0.061 dB at tt). At tt the 12 seeds gave -0.072 to
-0.045 dB at 20. The mean at ff_hot is still the OTA's finite gain, so the
worst seed at 20 sits 0.007 dB inside the limit until A0 is raised there.

The array's extra capacitance sits behind the Rin switch. In ``dm_loop`` and
``cm_loop`` at tt it moved the DM margin by at most 0.02 deg (64.67 deg at
10, 65.48 at 5, 74.73 at 20) and the CM margin by less than 0.001 deg
(62.24 deg worst, at 20). At ff_cold the DM margin is 62.28 deg at 10 and
62.96 deg at 5.
