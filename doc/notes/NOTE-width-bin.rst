No model for a PMOS wider than 1000 um
======================================

A trial of the CMFB diode as one pfet_01v8_lvt of W = 1440 um, L = 1 um and
nf = 15 stopped ngspice with ``could not find a valid modelname`` for the
instance. W = 1920 um with nf = 20, and 1440 um with nf = 29, failed the same way.

Cause
-----

The kit's model bins for pfet_01v8_lvt end at W = 1000 um, and ngspice selects
the bin from the instance's total W, not from W/nf.

Fix
---

A device wider than 1000 um is drawn as equal parallel instances of one finger
each (M8A and M8B of 600 um, M11A to M11C of 800 um), which also gives each
part its own mismatch draw. LVS merges them into one device of the total width.
