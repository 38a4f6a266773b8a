I/Q gain and phase match at 26 dB
=================================

The pair's match is read by ``iq_match``. Both channels run at 26 dB
(g1 g0 = 01) with their codes held at mid-scale, the half unit and the
preamps off, and each is driven from its own mixer's 50 Ohm a side. One AC
run gives both closed-loop responses, and the ratio of I over Q at 1 MHz
gives the gain difference, the phase difference and the image rejection
10 log10((1 + 2g cos p + g^2)/(1 - 2g cos p + g^2)). The match rows are
judged on the mean plus and minus 3 sigma of 12 seeds at tt, and the image
rejection on every seed.

Figures
-------

All figures below come from ``ota_core``'s extracted layout (capacitance
only) and every other block's schematic, run with
``signoff sim signoff/tapvane.toml iq_split iq_match iq_channel iq_crosstalk
-j 2`` (run folder ``build/pair_final``).

============================  ===========  ========  =========  ========================
Term, 12 seeds at tt          Mean         Sigma     Seeds      Row figure
============================  ===========  ========  =========  ========================
Gain difference, dB           -0.0012      0.0120    -0.0217    -0.0373 to 0.0349
                                                     to 0.0181  (limit +/-0.1)
Phase difference, deg         -0.0209      0.0804    -0.2033    -0.262 to 0.220
                                                     to 0.0740  (limit +/-0.5)
Image rejection, dB           62.8         5.7       54.8       54.8, seed 8
                                                     to 75.6    (limit 40)
OTA GBW of I over Q, %        0            0.596     -0.88      0.596 (limit 0.9)
                                                     to 1.01
============================  ===========  ========  =========  ========================

Without mismatch the two channels are the same netlist with the same
stimulus, so at every corner the gain and phase differences read zero to
within the solver (at most 9e-9 deg) and the image rejection reads the
floor of 126 dB. The systematic part of the match therefore comes only from
the drawn pair, which is not built yet.

Against the plan
----------------

The plan expected 0.059 dB and 0.30 to 0.35 deg at 3 sigma. The gain's
3 sigma is 0.036 dB about a mean of -0.001 dB, because the Rin array and
the 20-unit Rf string leave a unit sigma of about 0.25 % and the seeds fall
a little inside it. The phase follows 3 (f/K)/(1 + (f/K)^2) dK/K with
f/K = tan(13.2 deg) and the 0.60 % GBW sigma of ``iq_split``, which gives
0.23 deg against the 0.24 deg read. The GBW sigma is within the 0.9 % that
the plan asks of the splitter and both bias banks, so no further mirror
area was needed. Note that 12 seeds give sigma to about 21 %, so the
100-seed record of ``make mismatch`` is the firmer figure.

The splitter feeds its fold diode from a quarter-size copy of the input
diode (2.5 uA), which saves 7.5 uA of the pair's supply. Errors of M2 and
M3 move both outputs alike, so they do not enter the match. M3 is 1.3 %
wider than a quarter of M4 and M5 because their drains sit 0.21 V above
its own at tt (0.914 V against 0.702 V from an operating point of the
``iq_split`` deck), and each output reads 9.998 uA there.
