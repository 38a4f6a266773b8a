Output common-mode set point over mismatch
==========================================

The first ``cm_shift`` run over the 12 fixed mismatch seeds at tt gave a set
point spread of 14.6 mV (1 sigma) and a largest shift of 40.9 mV, although the
nominal set point was within 1 mV.

Cause
-----

The set point error is the current imbalance at the stage-1 outputs divided by
the CMFB transconductance seen there. With 20 uA CMFB tails and a 1:1 mirror
into the controlled loads that transconductance was 54 uS, so a 1 % error in a
50 uA branch moved the output common mode by about 9 mV. The small mirror
devices (the 5 um by 1 um ``ib`` diode and the fixed-load bias sink) dominated,
ahead of the native sense stacks.

Fix
---

- The balance-setting mirrors were lengthened to L = 4 um and 8 um (sigma
  7.6 mV, then 6.8 mV).
- The CMFB tails were doubled to 40 uA with the stacks widened to W = 8.4 um,
  so gm/ID stays at 5.4. The controlled loads now carry 40 uA and the fixed
  loads 10 uA, which doubles the transconductance to 109 uS.

With the present cell the spread is 4.6 mV (1 sigma) and the largest shift
over the seeds is 13.0 mV, inside the 15 mV limit of the specification but
still above the 2 mV set-point budget. The CM crossover rose to 9.4 MHz with
80 deg of margin at tt.
A further step needs larger controlled-load devices, whose gate capacitance
lowers the CMFB diode pole, or a larger Cc.

Second fix
----------

The spread had come back to 3.6 mV (1 sigma) over the 12 seeds after the
cell was changed for the gain and the fast corners. A gate-offset sensitivity
run (a 1 mV source in series with each gate, one at a time, with the kit's
Pelgrom coefficients for the sigma of each device; plain ngspice on scratch
netlists, not kept) put 80 % of the variance in four places: the fixed-load
feed M5, the diode mirror M11 to M8, the tail M3 and the fixed-load diode M10.

- The controlled loads carry 40 uA of the 50 uA again and the fixed loads
  10 uA, so the errors of the fixed chain (M5, M10, M6) fall by a factor of
  five in the set point.
- The CMFB tails are 80 uA, so M11 can be twice as large for the same diode
  pole, and the sense stacks are eleven devices of 16.8/0.9.

Over the 12 seeds at tt the set point now spreads by 2.70 mV (1 sigma) and
the largest shift is 5.92 mV (``signoff sim signoff/tapvane.toml cm_shift
startup --corner tt``, schematic). The diode mirror and the tail M3 are left,
and a larger mirror lowers the CM margin (see the note on the CMFB mirror
length), so the 2 mV budget is still missed.
