Reference mirror ratio across corners
=====================================

The first reference set its 1/98 ratio by width: a pass device of W 14
against a copy of W 2, then one NMOS diode of W 14 (nf 1, later nf 14) against
M10 of W 1. Iu came out about 20% low at tt, and Iu Rin moved from 0.243 mV at
ss_cold to 0.270 mV at ff_cold, against 0.258 mV at tt (stand-alone operating-point
decks at each corner, schematic). At ss_cold the shorter end of the trim range
then has almost no margin left above 15.75 mV.

Cause
-----

Narrow devices do not scale with W, and in these models a multi-finger device
does not track a single device of the finger width across corners. A second,
smaller part came from the pass device and its copy running at different VSD
with L = 2 um.

Fix
---

* The NMOS diode is now fourteen separate instances equal to M10.
* The pass device and its copy are built from the same 2 um fingers (nf 14
  against nf 2) at L = 4 um.

Iu Rin now stays between 0.253 mV (ss_cold) and 0.260 mV (ff_hot), with
0.257 mV at tt (same stand-alone decks).
