Start-up bench without a settling crossing
==========================================

The start-up bench was run in ``tests/benches.test`` against an ideal
channel whose output common mode follows vcm through a 1 ns lag. The error
never exceeds 1 mV, yet the deck stopped with "no settling crossing" and
printed no ``settle_us``.

Cause
-----

The settling time is taken from the last falling crossing of 15 mV. An
output that stays inside 15 mV for the whole run has no such crossing, so
the best case is reported as a failure. The transistor channel starts from
0 V with ``uic`` and is well outside 15 mV during the ramp, which is why
the fault has not been seen there.

Fix
---

The deck now reads 0 when the error never reaches 15 mV. In
``benches/startup.sp`` the crossing is measured as follows:

.. code-block:: none

   let peak = -1
   meas tran peak max v(error) from=0 to=8u
   let last = -1
   meas tran last when v(error)=15m fall=last
   if (last < 0) & (peak >= 0) & (peak < 15m)
     let last = 0
   end
   if last < 0
     echo "error: no settling crossing"
     quit 1
   end

With this change the 1 ns lag reads 0 us, a 1 us lag still reads 3.636 us
against 3.636 us computed, and a 2 us lag still fails as unsettled. The
case is a counted test in ``tests/benches.test``.
