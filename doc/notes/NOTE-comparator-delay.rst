Comparator delay and the time step
==================================

The first comparator bench ran with a 1 ns print step and the default
truncation tolerance. The decision delay came out at -0.57 ns, with ``q``
crossing mid-supply before ``clk`` did. A stand-alone run of the same window with
a 10 ps step gave +0.27 ns.

Cause
-----

The latch resolves in a few hundred picoseconds, faster than the steps that
the default tolerance allows around the clock edge, and ``meas`` interpolates
linearly between them.

Fix
---

The bench sets ``option trtol=1``, which reproduces the fine-step delay
within 0.01 ns at a run time of about 20 s.
