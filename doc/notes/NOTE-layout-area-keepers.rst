Core area with the plate keepers
================================

``signoff run signoff/ota_core.toml`` reports ``ota_core.area_um2`` =
55,163 um2, 10 % over the architecture's 50,000 um2 budget for the drawn
core. The area is not a row of the specification, and the run passes.

Cause
-----

- The plate keepers M55 and M56 and the hold sink M58 are NMOS devices and
  must lie outside the n-well of the upper bands, so they have a band of
  their own above the fixed loads, with a channel on top. It adds 16.4 um
  of height, most of it M58 (a single finger 10 um wide).
- That band's ``vss`` rail comes up outside the right spine and ``ib``
  outside the left one, which widens the outline by 2 um.
- Before these, the outline printed by ``make layout`` was already 212.7 um
  by 234.3 um (49,840 um2) after the bias mirrors were widened for the I/Q
  match.

No attempt was made to shrink the core. Folding M58 into four fingers of
2.5 um would take about 7 um off the keepers' band, which still leaves the
core above the budget.
