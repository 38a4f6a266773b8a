Stand-alone decks and the ngspice init file
===========================================

A stand-alone deck of the reference, run with plain ngspice, gave Iu = 255 nA,
while the same circuit in the signoff run gave 282 nA.

Cause
-----

signoff runs ngspice with its own init file, which sets
``ngbehavior=hsa``. Without it the kit models treat multi-finger devices
differently, and the NMOS diode of the mirror (nf 14 at the time) carried a
different current.

Fix
---

Stand-alone decks are run from a folder that holds a copy of the init file that
signoff writes, so their figures agree with the signoff runs.
