Gate contacts of the 14 dB switches
===================================

The first drawing of M49, M50, C3 and C4 in ``layout/ota_core.tcl`` passed
LVS, but its DRC run (``signoff run signoff/ota_core.toml --only drc,lvs`` on
a working copy of the script) failed the m1 area rule (m1.6, 0.083 um2) eight
times in KLayout and 24 times in Magic, at the lower gate contacts of the
switches, and the m4 width rule (m4.1) twice in Magic and four times in
KLayout, where the drain route of each switch turns up into the capacitor's
top plate.

Cause
-----

The kit's generator puts a gate contact with its own small m1 pad above and
below every finger. At L = 0.35 um that pad is under 0.083 um2, and only the
upper pads were joined by a gate bar. The m4 route ended at the middle of the
riser, which left a 0.2 um step at the corner.

Fix
---

The switches have gate bars on both contact rows, and the corner of each m4
route has a square pad as wide as a via3 landing. The same DRC run then
passed with no error.
