Preamplifier mirror out of headroom
===================================

The first preamplifier had its 80 um2 devices drawn long and narrow (pair
W 10 L 8, mirror W 4 L 20). At tt the mirror diode needed a VSG of 1.37 V at
5 uA, so ``outm`` sat at 0.43 V and ``out`` at 0.40 V. The pair was in triode,
and in the comparator bench the latch never returned ``q`` low after a
positive decision (comparator bench at tt, 12 of 12 mismatch samples failed).

Fix
---

We kept the area and changed the shape. All four devices are now W 20, L 4.
The pair then runs at VGS 0.56 V and ``outm`` at 1.14 V at tt, with a
differential gain of 154 from the inputs to ``out`` against ``outm`` (stand-alone
operating-point deck at tt, schematic).

The mirror was later made W 40, L 8 at the same W/L and the pair nfet_01v8, as
the note on the comparator offset over its budget describes.
