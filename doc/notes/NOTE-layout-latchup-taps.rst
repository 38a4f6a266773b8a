Latch-up tap distance in the tall layout devices
================================================

The first full drawing of ``ota_core`` placed the CMFB loads and diodes as
single devices of 75 um fingers, and the input quad as one two-row device
inside one guard ring. Its DRC run (``signoff run signoff/ota_core.toml
--only drc -j 2 --out build/run-layout``) failed Magic's LU.3 rule (p-diffusion
within 15 um of an n-tap) 43 times in the CMFB loads, diodes and M10, and LU.2
(n-diffusion within 15 um of a p-tap) 18 times between the two quad rows.

Cause
-----

The kit's generators put a tap only in the guard ring around each device. A
device that is both taller and wider than about 28 um leaves the middle of
its diffusion more than 15 um from every tap, and the two-row quad had no
ring between its rows.

Fix
---

Every device taller than 28 um is split into units no wider than 28 um, each
in its own ring (M8 and M9 in halves, M11 and M12 in thirds, M13 and M14 as
narrow 100 um fingers), M10 and the fixed loads use fingers of 24 um and
20.7 um, and each quad row is a device of its own. The same DRC run then
passed with no error.
