Amplifier budgets against the architecture
==========================================

Four budgets of the architecture are missed while their rows of the
specification are met: the channel's supply current, the CM phase margin,
the spread of the CM set point over mismatch and the CMFB tail node at the
negative output peak. The architecture states its budgets at tt on the
schematic with estimated wire loads, and its operating-point budgets at
ss_cold. We first judged each figure at those conditions and then made at least
three design attempts for each budget.

Runs
----

Every attempt was made on a scratch copy of the repository with only
``design/ota_core.sch`` changed and netlisted again. Each attempt ran the three
commands below, always on the schematic. The ``ota_core`` schematic carries
no wire loads, because LVS compares it with the drawn cell, while the other
leaves keep theirs.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
   * - Corners
     - ``signoff sim signoff/tapvane.toml closed_loop dm_loop cm_loop cm_shift hd3 noise startup headroom_op trim_range supply --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --samples 0``
   * - Seeds
     - ``signoff sim signoff/tapvane.toml cm_shift startup --corner tt --schematic --samples 12``
   * - Core
     - ``signoff sim signoff/ota_core.toml ota --corner tt,ss_hot --schematic --samples 0``

The rows ``idd`` and ``gain_error`` are judged at tt only, as the
configuration states. The ``channel`` bench and the extracted
rows were not run for the attempts. A change that is kept must be drawn in
``layout/ota_core.tcl``, pass LVS and then go through the whole sign-off run,
channel included.

Present cell
------------

The same runs on the present cell give the reference figures below
(schematic). The extracted figures are from the channel's sign-off run
(``signoff run signoff/tapvane.toml``) with the core extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - Worst corner
   * - Supply current (``supply.idd_ma``)
     - 0.84 mA
     - 1.065 mA
     - (tt only)
   * - CM phase margin (``cm_loop.pm_deg``)
     - 60 deg at tt
     - 56.8 deg
     - 52.2 deg at ff_cold (53.0 extracted)
   * - Set point, sigma of 12 seeds (``cm_shift.setpoint_mv``)
     - 2 mV
     - 2.70 mV
     - (tt only)
   * - CMFB tail node at the negative peak (``headroom_op.tail_v``)
     - 0.25 V at ss_cold
     - 0.256 V
     - 0.237 V at ss_cold, 0.215 V at ss_hot
   * - Gain error at the pins (``closed_loop.gain_err_pct``)
     - row 0.5 %
     - 0.436 %
     - (tt only)

Every figure is therefore judged at the conditions of its own budget, and the
CM margin misses its 60 deg at tt on the schematic as well (56.8 deg). Adding
the estimated wire loads would only lower it.

Supply current
--------------

The budget of 0.84 mA splits into stage 2 560 uA, stage 1 100 uA, CMFB
80 uA, bias 50 uA and DAC 45 uA. The present cell spends 700 uA in stage 2
(350 uA a side) and 160 uA in the CMFB tails, so 225 uA must go.

Attempt 1
~~~~~~~~~

The cell was set to the budget's own split: sinks M15 and M16 at 233/1
(270 uA a side), CMFB tails M17 and M18 at 80/4 (40 uA each), sense stacks at
W = 8.4 um to keep their current density, and M11 and M12 at 3 x 400/1.5 so
that the mirror into M8 and M9 becomes 1:1 and the controlled loads keep
40 uA.

- Supply 0.826 mA at tt, inside the budget.
- CM margin 47.9 deg at tt and 43.2 deg at ff_cold (43.9 deg at ff_hot),
  below the 45 deg of ``cm_pm``. The diode M11 now carries half the
  current with three quarters of the capacitance on ``dcm``, so its pole
  falls by a third.
- Gain error 0.526 % at tt, outside the 0.5 % of ``gain_error``.
- Set point 3.34 mV (1 sigma).

The attempt fails on ``cm_pm`` and ``gain_error``.

Attempt 2
~~~~~~~~~

To win back the CM margin the CMFB mirror was shortened to L = 1 um at the
same W/L (M11 and M12 3 x 270/1, M8 and M9 2 x 405/1), which cuts the gate
area on ``dcm``. To win back the open-loop gain, stage 2 was lengthened to
L = 1.5 um at the same W/L (M13 and M14 1500/1.5 in two fingers), and the
sinks were set to 350/1.5.

- The longer sinks carry more current than the 233/1 devices for the same
  W/L ratio to M4, so stage 2 came back to about 355 uA a side and the supply
  to 0.996 mA at tt. The budget is missed.
- Every row is met: CM margin 64.0 deg at tt and 60.2 deg at ff_cold, gain
  error 0.426 % at tt, DM margin 63.1 deg at ff_cold, bandwidth 9.26 MHz at
  ss_hot, core GBW 62.5 MHz at ss_hot.
- Set point 3.97 mV (1 sigma), above the present 2.70 mV.

Attempt 3
~~~~~~~~~

Attempt 2 with the sinks at 266/1.5, which sets stage 2 to 270 uA a side.

- Supply 0.825 mA at tt, inside the budget.
- Core GBW 62.9 MHz at tt, below the 65 MHz budget (row ``ota_gbw`` met at
  55.1 MHz at ss_hot).
- CM margin 63.8 deg at tt and 60.0 deg at ff_cold.
- Gain error 0.526 % at tt, outside the 0.5 % of ``gain_error``, and HD3
  -64.9 dBc at ss_hot (row met).
- Set point 3.98 mV (1 sigma).

The attempt fails on ``gain_error``.

Conclusion
~~~~~~~~~~

The gain error sets the stage-2 current. With the longer stage 2 it is
0.426 % at 355 uA and 0.526 % at 270 uA a side, so the 0.5 % row holds down
to about 290 uA, which leaves the channel near 0.87 mA even with the CMFB
tails at 40 uA. The budget is out of reach in this architecture unless the
stage-1 gain rises, and that gain is held by the 4.3 uS of the input pair
(see the OTA section of Amplifier). The best figure
with every row met is 0.996 mA (attempt 2, schematic), and it raises the set
point spread to 3.97 mV, so the present 1.065 mA stays.

CM phase margin
---------------

The budget is 60 deg at tt, with the CMFB diode pole three times above the
CM crossover. The present cell gives 56.8 deg at tt on the schematic, so the
budget is missed at its own conditions and not only at ff_cold on the
extraction (53.0 deg). The diode pole is set by the gate area of M11, M8 and
M9 on ``dcm``, which grows as L squared at a fixed W/L.

Attempt 1
~~~~~~~~~

CMFB mirror at L = 1 um with the same W/L (M11 and M12 3 x 540/1, M8 and M9
2 x 405/1).

- CM margin 70.8 deg at tt and 67.2 deg at ff_cold, so the budget is met.
- Every row is met. Gain error 0.477 % at tt, sense headroom 74.4 mV at
  ss_cold, CM shift 3.74 mV at ss_hot, 7.53 mV over the 12 seeds.
- Set point 3.21 mV (1 sigma), against 2.70 mV, because the mirror devices
  lose more than half their area.

Attempt 2
~~~~~~~~~

CMFB mirror at L = 1.25 um (M11 and M12 3 x 670/1.25, M8 and M9
2 x 502.5/1.25).

- CM margin 64.0 deg at tt and 59.8 deg at ff_cold, so the budget is met.
- Every row is met. Gain error 0.452 % at tt, sense headroom 68.3 mV at
  ss_cold, CM shift 3.82 mV at ss_hot, 6.02 mV over the 12 seeds, DM margin
  64.7 deg at ff_cold.
- Set point 2.89 mV (1 sigma).

Attempt 3
~~~~~~~~~

Attempt 2 together with the wider sense stacks of the CMFB tail section
(attempt 2 there, W = 21 um), to see whether both budgets can be met at once.

- CM margin 61.1 deg at tt and 56.6 deg at ff_cold, so the budget is met.
- Tail node 0.278 V at ss_cold and 0.266 V at ss_hot, inside its budget.
- Every row is met. Gain error 0.453 % at tt, sense headroom 65.8 mV at
  ss_cold, CM shift 3.94 mV at ff_cold, 6.87 mV over the 12 seeds.
- Set point 2.55 mV (1 sigma), slightly better than today, because the wider
  stacks raise the CMFB gain.
- The sense pairs run at gm/ID 5.06 at ss_cold (``make optable`` on the
  scratch copy), which gives 0.223 V of linear range against the 0.25 V swing
  that the architecture asks for.

Conclusion
~~~~~~~~~~

The budget is met on the schematic by a shorter CMFB mirror, best at L = 1 um
(70.8 deg at tt, 67.2 deg at ff_cold) with every row met. It costs set-point
spread, which is a budget of its own: 3.21 mV at L = 1 um and 2.89 mV at
L = 1.25 um against 2.70 mV today. We prefer L = 1.25 um alone, which meets
60 deg at tt and leaves 59.8 deg at ff_cold. Attempt 3 meets both this budget
and the tail budget with a better spread, but only by giving up the
linear-range limit of the sense pairs.

To adopt the shorter mirror, M8, M9, M11 and M12 must be drawn again in
``layout/ota_core.tcl`` with their new widths and lengths, the size notes
beside them in the schematic updated, LVS passed and the extracted rows run
again. So far the extraction has moved the CM margin by less than 1 deg
(53.0 deg extracted against 52.2 deg on the schematic at ff_cold).

CM set point over mismatch
--------------------------

The budget is 2 mV (1 sigma) at tt. The set point error is the current error
of a stage-1 branch over the CMFB gain, which is the controlled current times
(gm/ID)/2 of the sense devices. That gain is fixed by the 40 uA of controlled
current and by the linear range of the sense pairs, which holds gm/ID at 4.5
or less at ss_cold. The note on the CM set point over mismatch leaves the
diode mirror M11 to M8 and the tail M3 as the largest terms. The mirror runs
in weak inversion (gm/ID 17.6), where a small threshold offset is a large
current error, and it must stay there for the sense headroom at ss_cold.

Attempt 1
~~~~~~~~~

Tail M3 at 400/8, four times the area at the same W/L.

- The longer device does not copy M4 (20/4) at the ratio of its W/L. The
  tail rose, the CMFB could not absorb the difference, and the set point moved
  to +98 mV at tt. ``cm_shift`` gave 108 mV at tt and ``startup`` did not
  settle, so both rows and their 12-seed rows are missed.
- The spread stayed at 2.72 mV (1 sigma), so the tail device is not the term
  that sets it.

Attempt 2
~~~~~~~~~

CMFB tails at 120 uA (M17 and M18 240/4), sense stacks at W = 25.2 um for the
same current density, M11 and M12 at 3 x 1000/1.5. M8 and M9 were set to
2 x 750/1.5, which kept the 1:2 mirror instead of bringing it to 1:3.

- The controlled loads carried 60 uA, and the set point moved to -170 mV at
  tt. ``cm_shift`` (189 mV), ``startup`` and ``cm_pm`` (37.1 deg at ff_cold)
  are missed.

Attempt 3
~~~~~~~~~

Attempt 2 with M8 and M9 at 2 x 500/1.5, so the mirror is 1:3 and the
controlled loads carry 40 uA again. M11 has 1.5 times the area of today, so
its share of the mirror error falls, while the CMFB gain stays the same.

- Set point 2.51 mV (1 sigma). The budget is missed.
- Every row is met: supply 1.145 mA at tt, sense headroom 55.3 mV at ss_cold,
  CM margin 63.7 deg at tt and 59.4 deg at ff_cold, CM shift 4.97 mV at
  ss_hot, 6.79 mV over the 12 seeds.

Attempt 4
~~~~~~~~~

The controlled part takes nearly the whole load, which raises the CMFB gain by
a fifth and leaves the fixed chain almost no weight: fixed loads M6 and M7 at
12.4/12 (about 1 uA) and M8 and M9 at 2 x 735/1.5.

- Set point 2.47 mV (1 sigma). The budget is missed.
- Every row is met, but the CM margin falls to 50.6 deg at tt and 45.6 deg at
  ff_cold, 0.6 deg above the row, and the nominal set point moves to +3.8 mV
  at tt, because the fixed-load width had been trimmed for the old split.

Conclusion
~~~~~~~~~~

The best spread with every row met is 2.37 mV (1 sigma), from the wider sense
stacks of the CMFB tail section (attempt 2 there), which raise gm/ID past the
linear-range limit. Keeping that limit, the best is 2.47 mV (attempt 4). The
spread moves by less than 0.35 mV for any change that keeps the CM margin
row, because the mirror's area costs margin as L squared and the CMFB gain is
held by the linear range. We take the budget as out of reach in this
architecture.

CMFB tail node
--------------

The architecture asks for 0.25 V on the CMFB sense tail at ss_cold. At the
negative output peak (outputs at 0.65 V and 1.15 V) the reference side of one
pair carries most of its tail, and its node sits one stack VGS below ``vcm``.
The present cell gives 0.237 V at ss_cold and 0.215 V at ss_hot
(``headroom_op``, schematic, the same as the extraction). The node depends on
the current density of the stack, which also sets its gm/ID.

Attempt 1
~~~~~~~~~

CMFB tails at 60 uA (M17 and M18 120/4) with the stacks unchanged.

- Tail node 0.289 V at ss_cold and 0.280 V at ss_hot, inside the budget.
- The controlled loads fell to 30 uA, so the set point moved to +143 mV at
  tt. ``cm_shift`` (166 mV at tt) and ``startup`` are missed.

Attempt 2
~~~~~~~~~

Sense stacks at W = 21 um (eleven devices of 21/0.9) with the tails at 80 uA.

- Tail node 0.278 V at ss_cold and 0.266 V at ss_hot, inside the budget.
- Every row is met: CM margin 53.6 deg at tt and 48.8 deg at ff_cold, CM
  shift 3.71 mV at ff_cold and 0.67 mV at ss_cold, 6.30 mV over the 12 seeds,
  sense headroom 62.1 mV at ss_cold, set point 2.37 mV (1 sigma).
- The sense pairs run at gm/ID 5.06 at ss_cold and 4.50 at tt (``make
  optable`` on the scratch copy), so their linear range is 0.223 V at
  ss_cold, below the 0.25 V that the architecture asks for. The CM shift at
  1 Vpp still fell, to 0.67 mV at ss_cold.
- The CM margin budget moves further off (53.6 deg at tt against 56.8 deg).

Attempt 3
~~~~~~~~~

CMFB tails at 60 uA with M8 and M9 at 2 x 800/1.5, so the mirror is 1:1.33
and the controlled loads keep 40 uA.

- Tail node 0.289 V at ss_cold and 0.280 V at ss_hot, inside the budget.
- The larger M8 and M9 load ``dcm`` and M11 runs at less current, so the CM
  margin falls to 43.2 deg at tt and 38.3 deg at ff_cold, below the 45 deg of
  ``cm_pm``. The attempt fails.

Conclusion
~~~~~~~~~~

The tail node and the linear range are both set by the current density of the
stacks: a lower density lifts the node and raises gm/ID. Within the
architecture's limit of gm/ID 4.5 at ss_cold the node stays at 0.237 V, so
the budget is out of reach while that limit holds. With the limit given up,
attempt 2 meets the budget with every row met (0.278 V at ss_cold), and the simulated CM shift does not
show the loss of linear range at 1 Vpp. Whether the 0.25 V linear range can
be traded for the tail node is a question for the architecture, since the
limit came from the design review.

Summary
-------

.. list-table::
   :header-rows: 1

   * - Budget
     - Present (schematic)
     - Best with every row met
     - Outcome
   * - Supply current at tt, 0.84 mA
     - 1.065 mA
     - 0.996 mA (supply attempt 2)
     - Out of reach, held by the gain error row
   * - CM margin at tt, 60 deg
     - 56.8 deg
     - 70.8 deg (CM attempt 1), 64.0 deg at L = 1.25 um
     - Met by a shorter CMFB mirror, at a cost in set-point spread
   * - Set point at tt, 2 mV (1 sigma)
     - 2.70 mV
     - 2.37 mV (tail attempt 2), 2.47 mV within the linear-range limit
     - Out of reach
   * - CMFB tail node at ss_cold, 0.25 V
     - 0.237 V
     - 0.278 V (tail attempt 2)
     - Met only past the linear-range limit of gm/ID 4.5

Adopted change
--------------

The CMFB mirror of CM attempt 2 (M8, M9, M11 and M12 at L = 1.25 um with the
same W/L) is now the cell, with the replica M46 shortened alike to W/L =
250/1.25 so that it keeps tracking M11, and the layout redrawn to match.
``signoff run signoff/ota_core.toml`` ends SIGNOFF PASS with the new core
(47,826 um2). On the schematic at tt the CM margin is 64.0 deg
(``signoff sim signoff/tapvane.toml cm_loop --corner tt --schematic``) and
the set point spreads by 2.90 mV (1 sigma) over the 12 seeds
(``cm_shift --samples 12 --schematic``). On the extracted core
``signoff run signoff/tapvane.toml`` meets every row, with a CM margin of
64.3 deg at tt and 60.5 deg at ff_cold and a supply current of 1.070 mA,
so the CM margin budget is met and leaves the pending list. The other three
budgets stand there as out of reach, with the figures of the summary above
and the set point at 2.90 mV.

Over the 100 seeds of ``make mismatch`` on the extracted core, the largest
CM shift at 1 Vpp is 11.9 mV against the 15 mV limit, where it was 8.18 mV
with the longer mirror, and every other row of that run is met.
