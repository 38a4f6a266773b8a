Unit current settling before the search
=======================================

After the supply ramp, ``iu`` starts at the supply and is pulled down by Iu
alone through the gate capacitance of the 64 units and the bias diode. The
search makes its first decision on the falling clock edge at 12 us of the
channel bench (reset released at 3 us, two synchroniser cycles, one start
cycle and six settling cycles), and bits 5 to 0 are decided at 12, 13, 14, 15,
16 and 17 us. A unit current that is still low at a decision shifts that
trial's level by its share of the error.

Budget
------

We hold ``iu`` within 10 mV of its final value before the first decision, at
every corner. We also hold the trim error at each decision, referred to the
input, to a tenth of the half step (0.027 mV of 0.27 mV). A decision taken on
a level that is off by e can move the end of the search by up to e, and that
comes on top of the half step in the residual rows (0.57 mV, half a step plus
the comparator's budget).

The error is measured by the ``iu_settling`` deck. It joins ``bias``,
``dac_ref`` and ``trim_dac`` as the channel does, ramps the supply and the
references in 1 us as the channel benches do, holds both summing nodes at
``vcm`` and the code at mid-code with the half unit on, and runs to 40 us.
The final values are the averages over the last 2 us, and the deck refuses a
run in which ``iu`` still moves there. At bit b the trial with the most net
units is code 64 - 2^b, which has 64.5 - 2^(b+1) net units, so the error is
that many units times the unit current error, times 1050 Ohm (Rin of 1 kOhm
and the mixer's 50 Ohm, as in the ``dac_ref`` bench). The deck prints
``iu_settle_us``, ``msb_error_mv`` and ``decision_error_mv``, the worst over
the six decisions. Its test runs it on stand-ins with a known exponential
(settling time, error of the MSB and of the worst trial, a doubled unit and
an overshoot) and with a dead DAC, a missing ``dac_ref``, an unsettled unit
current and a stand-in that does not parse.

Attempt 1
---------

The design as it stands (units W 1, L 10, one bias diode MD, one M10),
measured by ``signoff sim signoff/tapvane.toml iu_settling --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`` (schematic).

=========  ==============  =================  =======================  ====================
Corner     ``iu`` settled  Iu error at 12 us  Iu error at 13 us        Worst decision error
=========  ==============  =================  =======================  ====================
tt         13.47 us        -10.4%             -7.0%                    0.620 mV (bit 3)
ss_cold    14.12 us        -16.8%             -11.1%                   0.865 mV (bit 4)
ss_hot     15.78 us        -19.1%             -14.0%                   1.125 mV (bit 3)
ff_cold    11.48 us        -4.6%              -2.9%                    0.304 mV (bit 4)
ff_hot     13.16 us        -7.5%              -5.2%                    0.534 mV (bit 3)
=========  ==============  =================  =======================  ====================

The reference itself has settled by 2 us (``copy`` and ``drive`` in a copy of
the deck with those nodes saved, tt). ``iu`` slews until about 6 us and then
approaches its final value with a time constant of about 2.5 us at tt. The MSB
error is small (at most 0.022 mV) because that trial holds only half a net
unit, but the following trials are off by up to 1.13 mV, four times the half
step. The channel benches end at the nearest code only because their planted
offsets are not near those trial levels. The margin is therefore not within
the budget.

Attempt 2
---------

MD as four units (MD_1 to MD_4, each W 1, L 10) fed by four copies of M10
(M10_1 to M10_4) in ``dac_ref``, so that 4 Iu charges ``iu`` and the diode's
own gm is four times larger. The units stay at W 1, L 10, and the channel
draws 0.8 uA more.

The runs, all on the schematic, were ``signoff sim signoff/tapvane.toml
iu_settling --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2``, ``dac_dnl
--corner tt --samples 12``, ``dac_ref trim_range startup channel channel_neg
dac_dnl`` at the five corners with ``--samples 0``, ``channel_max
channel_min`` at ff_cold and ss_hot, and ``supply`` at tt.

==========================  ==============================  ==============================
Figure                      One bias unit                   Four bias units
==========================  ==============================  ==============================
``iu`` settled              11.5 to 15.8 us                 4.2 (ff_cold) to 5.5 us (ss_hot)
Worst decision error        1.13 mV (ss_hot)                below 0.1 uV
DNL, 12 seeds at tt         0.212 LSB                       0.184 LSB
DNL, no mismatch            0.018 LSB at tt                 0.018 LSB at tt,
                                                            0.028 LSB at ss_cold
Trim range                  16.50 to 17.19 mV               16.50 (ss_cold) to 17.19 mV
Reference phase margin      75.2 deg at tt                  75.2 deg at tt,
                                                            73.3 deg at ss_cold
Supply current at tt        1.068 mA                        1.069 mA
Start-up (row 5 us)         not run here                    0.88 to 1.05 us (ss_hot)
==========================  ==============================  ==============================

================  ==============================  ================================
Bench             Code                            Offset after trim
================  ==============================  ================================
``channel``       41 at every corner              0.040 to 0.255 mV (ff_cold)
``channel_neg``   22 at every corner              0.011 to 0.217 mV (ss_cold)
``channel_max``   59 (ff_cold), 60 (ss_hot)       0.245 mV, 0.242 mV
``channel_min``   3 (ff_cold), 2 (ss_hot)         0.039 mV, 0.034 mV
================  ==============================  ================================

The tone gain ratio stays between 0.993 and 0.995. Both budgets of this note
are met with a large margin, and every row that these runs feed is met. The
rows over seeds that use the whole channel (``offset_trimmed`` and
``startup_mismatch``) were not run for this sizing, and the 12 DNL seeds are
new draws, because the cell holds more devices.

Attempt 3
---------

The sizing that meets the DNL budget, with units of W 1, L 20, eight bias
units and eight copies of M10, as the note on the trim DAC DNL over 100 seeds
describes. ``iu`` settles by 5.3 us (ff_cold) to 7.1 us (ss_hot), and the
worst decision error is 1.3 uV at ss_hot. Every row that the DNL note lists
is met.

Conclusion
----------

The design as it stands misses the budget (attempt 1, worst decision error
1.13 mV at ss_hot against 0.027 mV, ``iu`` settled at 15.8 us, schematic).
Four bias units with four copies of M10 meet it (attempt 2, ``iu`` settled by
5.5 us, decision error below 0.1 uV at every corner, schematic), and so does
the sizing of the DNL note (attempt 3). Either keeps the six settling cycles,
so ``done`` stays at 17.5 us and the channel bench's windows do not move.

The sizing of attempt 3 is now the cell, and the ``iu_settling`` bench is
part of the channel's configuration, whose row ``iu_decision_error`` holds
the worst decision error to 0.027 mV at every corner. In ``signoff run
signoff/tapvane.toml`` it is 1.3 uV at worst (ss_hot).
