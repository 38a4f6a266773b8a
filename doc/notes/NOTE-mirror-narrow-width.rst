Narrow reference diode in the OTA mirrors
=========================================

In the first cut of ``ota_core`` the ``ib`` diode M4 was 2 um wide and the
stage-1 tail M3 was a single 20 um device at the same L. The closed-loop
testbench at tt put the output common mode at 0.934 V, 34 mV above ``vcm``.

Cause
-----

The tail carried 105.9 uA instead of 100 uA. A 2 um device sits in the
narrow-width range of the kit model, so the 1:10 width ratio did not give a
1:10 current ratio. The extra 3 uA on each side had to be cancelled by the
CMFB, and at gm_s = 54 uS that costs about 18 mV of common-mode error per uA.

Fix
---

The reference diode was widened (now W/L = 20/4) and no mirror device is
narrower than 5 um. The fixed-load width was then trimmed once at tt. The output common
mode now sits within 0.01 mV of ``vcm`` in ``cm_shift`` at tt.
