Preamp left off by a reset released near a clock edge
=====================================================

Case 15 of the design review found that ``trim_sar`` raised ``cmp_en`` only
on leaving START. It was found by reading the RTL. No simulation here shows
it, because Icarus releases every flop on the same edge.

Cause
-----

``cmp_en`` was a flop of its own, and ``rst_n`` released every flop
asynchronously. A release inside the recovery window of a rising edge can be
seen at that edge by some flops and one edge later by others. Where the state
flops saw it first, the state left START while ``cmp_en`` stayed in reset.
START is never entered again, so the preamp's tail stayed cut for the whole
search and every decision came from the latch alone, which drives the code
to a rail.

Fix
---

* The release passes two synchroniser flops, and the state register moves
  only once the second one is set, so all state bits and outputs leave reset
  on the same edge.
* ``cmp_en`` is the top bit of the state register, high in the settling and
  search states, so it cannot disagree with the state.
* ``cmp_en`` now rises on edge 3 and ``done`` on edge 15, two cycles later
  than before. The channel bench's timeline moved by 2 us (``done`` at
  17.5 us, a 28 us run).
* The logic testbench releases the reset at twelve phases of the clock,
  within 1 ps to 1 ns of a rising edge on either side among them, and checks
  that ``cmp_en`` is high at every decision and that the search ends at the
  expected code.

The hazard itself, one flop seeing the release an edge before another, needs
a gate-level simulation with timing, which has not been run.
