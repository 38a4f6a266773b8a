M3 area at the plate risers
===========================

The first DRC run with the plate keepers drawn failed the m3 minimum area
rule (0.24 um2, met3.6 in Magic and m3.6 in KLayout) at the two points
where ``wp`` and ``wn`` come down from m4 to their channel track.

Cause
-----

Each riser drops through a via3 onto a via2 at the same point, so the only
m3 there is the via pads, 0.46 um by 0.46 um, which is 0.21 um2.

Fix
---

An m3 pad of 0.5 um by 0.5 um (0.25 um2) is drawn under each riser's
via3. ``signoff run signoff/ota_core.toml`` then passed DRC.
