Source amplitude lost in the first hd3 run
==========================================

The first ``hd3`` run stopped with ``Error: indexing a scalar (gain)`` and then
``Timestep too small`` at 0.15 ns into the transient, so it gave no figure.

Cause
-----

An AC run with a single point makes every vector a scalar, and ngspice refuses
an index on a scalar. The amplitude was never computed and the ``alter`` of
the sine source received no value. The transient that followed failed at its
start.
The ``noise`` testbench met the same error on a one-point noise analysis, and
there ``meas`` cannot be used at all because it accepts only tran, dc, sp and ac.

Fix
---

Both testbenches read the one-point result without an index. The ``noise``
testbench also fails the run itself when the density is not positive. The hd3
run sets the source amplitude to 0.5 V divided by the measured gain at 1 MHz
and reaches 1.000 Vpp at the output.
