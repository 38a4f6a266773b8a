Drops of the split CMFB stacks
==============================

When the CMFB stacks were redrawn in two rows, the script's own short check
stopped the drawing before Magic wrote the GDS. The first version narrowed
band 3 to the new stacks, which moved M15 and M16 inwards, and the ``ib``
drop of M15 met the ``ta`` drop of M17 in the channel below. With band 3 at
its old width and the stacks centred in their room, the ``dref`` drops
overlapped the ``s1n`` drops of M7 and M45 in the channel above, and the
``s1n`` and ``pcas`` drops of M45 came within 0.4 um of each other.

Cause
-----

A drop from band 3 rises through every track below its own, and the drops
from band 2 come down through every track above theirs. Two drops at one
x then share a stretch of m3. The dummies added to M44, M45, M11 and M12
also moved the band-2 drops.

Fix
---

Band 3 keeps the outline that it had with the stacks in one row, so the
quad, the sinks and Rz stay over their drops. The stacks sit 3.65 um left of
the middle of their room, where each ``dcm`` and ``dref`` drop is at least
1.7 um (centre to centre) from a band-2 drop, and the gate drop of M45 moved
to finger 4, the mirror of M44's. The short check, DRC and LVS then passed.
