Trim DAC DNL over 100 seeds
===========================

The trim DAC is held to a DNL of 0.3 LSB, the DNL share of the offset budget
after trim (0.15 mV of a 0.5 mV step, Tapvane architecture, Budgets). The row
``dac_dnl_mismatch`` judges 12 seeds at tt, and the budget asks the same of
100 seeds. With units of W 1, L 10 the 12 seeds reach 0.212 LSB, but the 100
seeds run from 0.038 to 0.361 LSB and 2 of them are above 0.3 LSB
(``signoff sim signoff/tapvane.toml dac_dnl --corner tt --samples 100 -j 2``,
schematic).

Longer units match better, but their gates load ``iu``, which is pulled down
from the supply by Iu alone after the ramp. The note on the trim DAC's DNL
and the start-up found that units of L 20 leave ``iu`` settling until 33.9 us,
long after the search. Every attempt below therefore feeds the bias diode with
more current, as several units (MD_1 to MD_N, each equal to a unit) fed by as
many copies of M10 (M10_1 to M10_N) in ``dac_ref``. Each unit still copies Iu
1:1, and the mismatch of the bias units moves every unit alike, so it shows
up as a gain error of the DAC and not as DNL.

The settling of ``iu`` was judged with the ``iu_settling`` deck described in
the note on the unit current settling before the search. It gives the time at
which ``iu`` comes within 10 mV of its final value and the worst trim error,
referred to the input, at the six decisions.

Attempt 1
---------

Units, MD units and the half-unit devices at W 1, L 20, with four bias units
and four copies of M10.

The start-up was screened first, with ``signoff sim signoff/tapvane.toml
iu_settling --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`` (schematic).

=========  ==============  ========================
Corner     ``iu`` settled  Worst decision error
=========  ==============  ========================
tt         10.09 us        0.072 mV
ss_cold    10.42 us        0.085 mV
ss_hot     11.83 us        0.185 mV (bit 4)
ff_cold    8.59 us         0.021 mV
ff_hot     9.95 us         0.069 mV
=========  ==============  ========================

``iu`` is inside 10 mV before the first decision at 12 us, but only by
0.17 us at ss_hot, and the unit current there is still 2.5% low at the bit 4
decision. The error of 0.185 mV is two thirds of the half step (0.27 mV), so
this sizing would trade the DNL budget for the settling budget. It was not
taken to the 100 seeds.

Attempt 2
---------

Units, MD units and the half-unit devices at W 1, L 20, with eight bias units
and eight copies of M10. The channel draws about 2 uA more at tt.

The runs, all on the schematic, were:

* ``signoff sim signoff/tapvane.toml dac_dnl --corner tt --samples 100 -j 2``
  (5 min 9 s of wall time on two cores)
* ``signoff sim signoff/tapvane.toml dac_dnl --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`` and the same with ``iu_settling``
* ``signoff sim signoff/tapvane.toml dac_ref supply startup channel
  channel_neg --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2``
* ``signoff sim signoff/tapvane.toml channel_max channel_min --corner
  ff_cold,ss_hot --samples 0 -j 2``
* ``signoff sim signoff/tapvane.toml dac_ref trim_range supply startup channel
  channel_neg --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2``, which ran
  ``trim_range`` at the five corners and ``channel`` over 12 seeds at tt
  before it was stopped, because without ``--samples 0`` it also ran
  ``channel`` over seeds at the other corners

The cell holds more devices than before, so each seed draws different values
for the units than it does in the current design. The seeds are therefore
compared as sets and not one by one.

==========================  ==============================  ==============================
Figure                      L 10, one bias unit             L 20, eight bias units
==========================  ==============================  ==============================
DNL, 100 seeds at tt        0.038 to 0.361 LSB,             0.017 to 0.139 LSB,
                            2 above 0.3                     none above 0.3
DNL mean, sigma             0.127, 0.060 LSB                0.068, 0.027 LSB
DNL, 12 seeds at tt         0.212 LSB (seed 5)              0.109 LSB (seed 5)
DNL, no mismatch            0.018 LSB at tt,                0.017 LSB at tt,
                            0.028 LSB at ss_cold            0.031 LSB at ss_cold,
                                                            0.013 LSB at ff_hot
LSB (``half`` low) at tt    514.0 nA                        511.8 nA
Trim range                  16.50 to 17.19 mV               16.44 (ss_cold) to 17.11 mV
Reference phase margin      75.2 deg at tt,                 75.2 deg at tt,
                            73.3 deg at ss_cold             73.3 deg at ss_cold
Supply current at tt        1.068 mA                        1.070 mA
Start-up (row 5 us)         not run here                    0.88 to 1.05 us (ss_hot)
``iu`` settled              11.5 to 15.8 us                 5.3 to 7.1 us
Worst decision error        1.13 mV (ss_hot)                1.3 uV (ss_hot)
==========================  ==============================  ==============================

The channel benches end at the same codes as before at tt. At ss_hot the
benches near the ends of the range stop one code from the nearest code, which
those benches take from the step at tt, and the offset left stays within
0.25 mV:

================  =========================  ================================
Bench             Code                       Offset after trim
================  =========================  ================================
``channel``       41 at every corner         0.019 to 0.231 mV (ff_cold)
``channel_neg``   22 at every corner         0.035 to 0.238 mV (ss_cold)
``channel_max``   60 (ff_cold), 61 (ss_hot)  0.234 mV, 0.215 mV
``channel_min``   3 (ff_cold), 2 (ss_hot)    0.032 mV, 0.041 mV
``channel``,      39 to 42, code error 0     0.025 to 0.249 mV
12 seeds at tt
================  =========================  ================================

The tone gain over 10 Rin/(Rin + Rs) stays between 0.993 and 0.995 at the
corners. Every row that these benches feed is met, and the budget is met with
the worst of 100 seeds at less than half the limit.

Conclusion
----------

The budget is met by attempt 2 (worst DNL 0.139 LSB over 100 seeds at tt,
schematic), which also brings ``iu`` inside 10 mV by 7.1 us at every corner.
No third attempt was needed. The row ``startup_mismatch`` was not run again
for this sizing.

The sizing of attempt 2 is now the cell. ``signoff run
signoff/tapvane.toml`` then met every row, ``startup_mismatch`` (1.03 us at
worst over the 12 seeds) and ``offset_trimmed`` (0.272 mV) included, with a
DNL of 0.109 LSB at worst over the 12 seeds.
