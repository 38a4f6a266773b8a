Pair logic image with two roots
===============================

The first sign-off run with the pair merged (``signoff run
signoff/tapvane.toml``, 2026-12-26) gave no value for ``iq_offset_i``,
``iq_offset_q``, ``iq_done`` and ``iq_supply`` at any corner. ngspice
warned that the pair's d_cosim instance had 6 inputs and 19 outputs while
the co-simulator had 5 and 11, which are the single channel's counts.

Cause
-----

The logic tests rebuild every image under ``build/logic`` from the
sources, and they compiled ``trim_sar_iq.vvp`` with ``trim_sar.sv`` in its
file list. Icarus then has two root modules, ``trim_sar`` and
``trim_sar_iq_cosim``, and the ivlng library loads the first. ``make``
builds the image without ``trim_sar.sv``, so the pair's own runs passed
until the tests had run in the same checkout, which is the order of
``make test``.

Fix
---

The tests build the pair's images from the search and the gain register
only, as ``make`` does, and fail when an image for d_cosim has any root
but its wrapper. Run again after the fix (``signoff sim
signoff/tapvane.toml iq_channel``, run ``build/iq_channel_fix``, extracted
``ota_core``), the four rows are met at every corner.
