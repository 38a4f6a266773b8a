Trim range read at half its size
================================

The first ``trim_range`` run at tt printed a gain from the source of 18.8
and a range of 8.46 mV, against about 9.4 and 17 mV expected.

Cause
-----

The gain is taken from two operating points with the mixer at +5 mV and
-5 mV differential, a difference of 10 mV, but the deck divided by 5 mV. The
doubled gain halved every input-referred figure of the deck.

Fix
---

The deck divides by 10 mV, and the same run then gave a gain of 9.40 and a
range of 16.9 mV. ``tests/benches.test`` runs the deck on an ideal channel
with a known range, and plants the same slip in a copy to check that it is
caught.
