Reset at time zero in the logic testbench
=========================================

The first cut of the self-checking testbench declared ``rst_n`` with an
initial value of 0. Its first check, just after time zero, found every output
of ``trim_sar`` unknown and counted one failure.

Cause
-----

A declaration initializer sets the variable before any process starts, so no
falling edge of ``rst_n`` is ever seen. The asynchronous reset branch then
runs only at the first rising clock edge, and the outputs stay x until then.
The RTL was not at fault.

Fix
---

Both testbenches declare ``rst_n`` without an initial value and drive it to
0 from an ``initial`` block, which is a falling edge from x. In the co-simulation
``d_cosim`` starts its inputs unknown as well, and the smoke deck shows the
reset values from time zero (``half`` at 1.8 V at 0.2 us, before the first
clock edge).
