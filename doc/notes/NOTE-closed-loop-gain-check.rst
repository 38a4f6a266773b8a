Closed-loop bandwidth of a dead amplifier
=========================================

The closed-loop bench was run in ``tests/benches.test`` against an ideal
OTA whose differential drive had been removed. The deck still exited 0 and
printed ``bw_mhz`` of about 690 MHz with ``gain_pins`` near 0.02, which
passes the 3 MHz row.

Cause
-----

The input reaches the outputs through Rin, Rf and the OTA's output
resistance even when the OTA gives no gain. The deck takes the -3 dB point
against its own low-frequency gain and never checks that gain, so a passive
path with a high corner reads as a wide bandwidth.

Fix
---

The deck now stops when the gain at the pins is far from 10. After
``let error_pct`` in ``benches/closed_loop.sp``:

.. code-block:: none

   if error_pct > 10
     echo "closed_loop: gain at the pins is not within 10% of 10"
     quit 1
   end

With this block the same case exits 1 and prints no bandwidth, and the
ideal single-pole OTA still reads 4.663 MHz. The case is a
counted test in ``tests/benches.test``.
