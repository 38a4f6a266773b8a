Empty gains in the first gain_steps run
=======================================

The first run of ``gain_steps`` against its stand-in amplifier exited with
status 0 and printed every figure with no value. Its check that each gain lies
within 10% of its setting did not stop the deck.

Cause
-----

Each gain was read as ``ac1.at_pins[0]`` from a one-point AC run, where the
vector is a scalar. As with the ``hd3`` source amplitude earlier, ngspice
gives no value for the index, and here no error either. An ``if`` on the empty
result is false, so the range check passed.

Fix
---

The bench copies each plot's vector and takes ``mean()`` of it, which is the
one value. Its tests check every figure against a known gain, so an empty
figure fails them.
