Trim search at the pins' gain
=============================

The gain register took the pins at the reset release and held them through
the search, so a start-up with ``g1 g0`` at 10 searched at a gain of 5. The
comparator's 3 mV at its inputs is 0.63 mV at the source there, against
0.30 mV at a gain of 10, and the offset budget after trim sums to 1.11 mV
against the 1 mV row. No row calibrated at 14 dB, so no run showed it.

Cause
-----

The register was built to keep one gain through a search, not to choose
which one. The comparator's offset referred to the source scales with
1/G, so the lowest gain is the worst place to search.

Fix
---

``trim_gain`` drives 00 (a gain of 10) from the second edge after the
release until ``done``, whatever the pins, and the registered pins after
it. The channel bench prints the highest level of either gain line during
the search (``search_gain_v``). With the pins at 5 and at 10 from the start,
``signoff sim signoff/tapvane.toml channel --corner tt --at gain=5,10``
(extracted core) gave 0 V on both lines during the search, code 40 in both
runs and 0.164 mV after trim at 5 and 0.165 mV at 10. Rows
``offset_trimmed_14db`` and ``search_at_20db`` hold it at every corner, and
the logic's testbench fails 57 checks on the old register.
