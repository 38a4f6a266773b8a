I to Q crosstalk through the shared sources
===========================================

I and Q share ``vdd``, ``vcm``, ``iref``, the clock and the gain pins. The
``iq_crosstalk`` bench drives I to 1 Vpp at 1 MHz at 26 dB with Q's mixer at
rest and both codes held at mid-scale, and reads Q's differential output at
1 MHz against I's by correlating each output with the tone over four whole
periods. The shared sources have these impedances, none of them decoupled:

==================  ==========================================
Source              Impedance
==================  ==========================================
Supply ``vdd``      1 Ohm in series
``vcm`` reference   1 kOhm in series
``iref``            1 MOhm in parallel, AC-coupled
==================  ==========================================

The loads return to ``vcm`` after its 1 kOhm, so any common-mode current of
I's output reaches Q's reference.

Clock
-----

The 1 MHz clock keeps running after ``done``, and its edges fall at the
tone's own frequency. The latch kickback that reaches Q's output is not
caused by I, so each seed is run twice in one deck. The first run has I's
tone at zero and gives the clock's part on Q. The second run has the tone,
and Q's sine and cosine sums from the first run are taken off its own
before the amplitude is formed. The mismatch of a seed is kept across the
``alterparam`` and ``reset`` between the runs. The clock's part is printed
as ``clock_q_mv`` and gates nothing.

Figures
-------

All from ``ota_core``'s extracted layout (capacitance only) and the other
blocks' schematics, run folder ``build/pair_final``:

======================  ==========================  ==================
Case                    Crosstalk, dB               Clock on Q, mV
======================  ==========================  ==================
tt, 12 seeds            -149.5 to -130.2 (seed 8)   4.2e-6 to 9.8e-5
Five corners, nominal   -158.9 to -139.9 (ss_hot)   5.5e-6 to 1.0e-4
======================  ==========================  ==================

Without mismatch Q rejects the shared ripple as common mode and reads
-146 dB at tt, so the row over 12 seeds is the one that sees a real path.
Both lie far below the -60 dB limit. I's fundamental leaves the supply and
``vcm`` only through the mismatch of I's two halves, and Q turns that
ripple into a differential signal only through its own mismatch.
