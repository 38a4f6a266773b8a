Files left behind by the 40 uA ib line
======================================

The ``ib`` diode M4 of the core was widened to 80 um for 40 uA, and the
bias bank's M2 to 160 um to feed it. Three files that copy those sizes
were not changed with them:

- ``benches/ota.sp`` still fed ``ib`` with 10 uA, which would have run the
  core at a quarter of its currents and read ``ota_gbw`` there. It was not
  run in that state, so there is no figure for it.
- The planted fault ``bias_ota_branch_quarter.patch`` still held the old
  line of M2 (W = 20) and no longer applied to ``design/bias.sch``, so the
  fault would have failed to build at every corner.
- ``benches/bias_match.sp`` still had a tail replica of 200 um against the
  core's 205 um after the cascode bias diode was added.

Cause
-----

Each of these files repeats a size or current of the design by hand, and
nothing checks them against the schematic.

Fix
---

The bench feeds 40 uA, the fault draws M2 at a quarter of its present
width (40 um, as wide as M1), and the bias match bench copies the 205 um
tail and its ratio of 2.5625. ``git apply --check`` takes every patch in
``tests/faults``, and ``signoff run signoff/ota_core.toml`` passes with the
bench.
