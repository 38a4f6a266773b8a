Forward-path fixture latched at ss_cold
=======================================

After the CMFB mirror was shortened to L = 1.25 um, the ``model`` bench gave
a closed-loop bandwidth of 4.12 MHz at ss_cold against 11.51 MHz on the
transistors, a 64 % error, while every other corner agreed within 2.5 %
(``signoff run signoff/tapvane.toml``). The fitted A0 had fallen from 2713
to 1577 and the gain-bandwidth from 76.6 MHz to 33.2 MHz.

Cause
-----

The first fixture closed the core's DC loop with inductors from each output
straight to its summing node. That ties the input common mode to the output
common mode, which the channel never does, because there Rin holds the
summing nodes near ``vcm``. A low output common mode then lowers the pair's
tail current, which raises the stage-1 outputs and lowers the output
further, so the fixture had a second operating point. At ss_cold it settled
there, with the outputs at 0.516 V and the tail node at 27 mV, against
0.90 V and 0.31 V in the closed loop of the same deck.

Fix
---

At DC the input-side feedback cell is now the channel's own loop. Its Rf
returns to the output through an inductor and its Rin to ``vcm`` through
another, so the common mode settles as in the channel. Above a few hertz a
capacitor holds the Rf end at ``vcm`` and another passes the drive to Rin,
so the summing nodes see the Thevenin source of the real network as before.
At ss_cold the fit then gave A0 = 2646, 76.9 MHz and a bandwidth of
11.37 MHz, 1.3 % below the transistors (``signoff sim signoff/tapvane.toml
model --corner tt,ss_cold``), and tt was unchanged.
