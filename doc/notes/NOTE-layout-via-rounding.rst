Lost via1 cuts left of the centre line
======================================

With the plate keepers drawn, LVS left the keeper M55 apart from ``wp``:
its drain was a net of its own, while M56 on the right joined ``wn``.
Magic wrote the GDS with three warnings, "CIF error in cell ota_core,
layer VIA1: no room for contacts in area", all left of the centre line (the
drain via of M55 and two ring ties under it).

Cause
-----

``grid`` rounds each edge of a rectangle to the 5 nm grid on its own. A via
whose centre falls on half a step, as the columns of M55 do, has its two
edges at x.5 steps, and on the negative side the product with 200 can fall
just short of the half (for example -3643.4999) and round the wrong way.
The via1 was then 0.255 um wide, and Magic's GDS output has no room for
a cut with its enclosure in less than 0.26 um, so it wrote no cut. The
mirror-image vias on the right rounded outwards and kept theirs.

Fix
---

``via1``, ``via2`` and ``via3`` put their centre on the grid first and add
their half-widths to it, so every via has its full size on either side.
``make layout`` now writes the GDS with no warning, and ``signoff run
signoff/ota_core.toml`` passes LVS and DRC.
