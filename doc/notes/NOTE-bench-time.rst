Bench run time
==============

CI runs every row of ``signoff/tapvane.toml`` at its corners, with the
mismatch seeds and the planted faults, and took 19 minutes before the I/Q
pair. Three benches held most of its simulation time: ``cm_shift``,
the four channel benches and ``comparator``. We shortened each without
dropping a row, corner or seed, and every figure they judge reads as before
within the accuracy given below. ``gain_change`` and ``hd3`` are left as they
were.

All figures below come from ``signoff sim`` with ``ota_core`` from its
extraction and the other leaves on their schematics (``comparator`` has no
ota_core and is all schematic). The runs before the change were made from an
export of commit 50836d8, those after from this branch. Run times are the
time between a run's deck and its log in its run folder. Two runs went at
once, except in ``build/fb_cm_old_tt``, which ran at signoff's default
count, and ``build/fb_final_cm``, which ran one at a time beside the plot
sweep of ``make plots``.

What was slow
-------------

- ``cm_shift`` swept the source over +/-0.12 V in 0.5 mV steps. Under
  signoff's ngspice compatibility mode every point of the closed loop fell
  back to gmin stepping (479 of 481 points at tt), so a run took 126 s to
  190 s (21 runs).
- The channel benches ran the whole start-up, search and tone for 28.05 us
  at a 10 ns step limit. The tone was correlated over its second period
  (24 us to 28 us), so the run carried 4 us past the first settled period.
  The clock edges set the step through most of the run, and the limit
  added steps between them.
- ``comparator`` ran its 130 us offset ramp at the 1 ns step limit that
  ngspice takes by default for a 1 ns print step, 137,000 points, although
  the ramp is read once a period.

What changed
------------

- ``cm_shift`` finds each crossing (+0.5 V, 0 V and -0.5 V of differential
  output) from separate operating points set with ``alter``. Two points at
  +/-50 mV give a chord, each crossing starts from it, and later steps take
  the secant through that crossing's own points until the output is within
  10 uV. The shift moves by about 10 nV over that distance. A chord or a
  crossing beyond the old sweep's +/-0.12 V fails the deck, as the sweep did.
  A run now takes 5 to 7 operating points. The DC sweep runs only with
  ``--at plot_sweep=1``, in 1 mV steps, for the datasheet plot (``make
  plots``, outside CI).
- The channel benches correlate the tone from 20.5 us to 24.5 us, its first
  whole period after 0.5 us of settling, and stop at 24.55 us with a 20 ns
  step limit. The windows before the tone are unchanged.
- ``comparator`` times its decision in a separate 7 us run that keeps the
  1 ns limit, and reads the offset ramp in a 130 us run with a 10 ns limit.

Figures before and after
------------------------

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Runs compared
     - Largest change
     - Limit
   * - ``cm_shift``, ``shift_mv`` and ``setpoint_mv``
     - tt, ss_cold and ff_hot at gains of 5, 10 and 20, and 12 seeds at tt
     - 7e-5 mV (ss_cold, gain 20)
     - 15 mV
   * - channel benches, ``vos_after_mv``
     - every row corner and gain, and 3 seeds at tt for each bench
     - 1e-6 mV
     - 0.57 mV and 1 mV
   * - channel benches, ``vos_before_mv``
     - as above
     - 1e-4 mV (``channel_min``)
     - none
   * - channel benches, ``gain_ratio``
     - as above
     - 3e-6
     - 0.97 to 1.03
   * - channel benches, ``code`` and ``code_error``
     - as above
     - none
     - 0
   * - ``comparator``, ``offset_mv`` and ``delay_ns``
     - the five corners, and 12 seeds at tt
     - none
     - +/-3 mV

The largest changes are a few parts in a million of their limits. In
``cm_shift`` the old figure was read by linear interpolation between sweep
points, and the new one at an operating point within 10 uV of the crossing.
For the delay we also ran the first 7 us at tt with a 10 ps step: it gave
0.394 ns against 0.397 ns at the 1 ns limit, and 0.400 ns with the 10 ns
limit throughout, which is why the delay keeps its own run.

Runs:

- ``cm_shift`` before: ``signoff sim signoff/tapvane.toml cm_shift --corner
  tt`` (``build/fb_cm_old_tt``, 12 seeds) and ``--corner ss_cold,ff_hot
  --samples 0 -j 2`` (``build/fb_cm_old_corners``). After: ``signoff sim
  signoff/tapvane.toml cm_shift -j 2`` (``build/fb_final_cm``, every row
  corner, gains and 12 seeds), made again with ``-j 1`` after the last
  change to the deck.
- Channel benches before: ``signoff sim signoff/tapvane.toml channel
  channel_neg channel_max channel_min --samples 3 -j 2``
  (``build/fb_ch_old``). After: the same command (``build/fb_ch_new``) and
  the final run below.
- ``comparator`` before: ``signoff sim signoff/tapvane.toml comparator
  --samples 12 -j 2`` (``build/fb_cmp_old_s``) and ``--corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2``
  (``build/fb_cmp_old_c``). After: the same commands (``build/fb_cmp_new_s``
  and ``build/fb_cmp_new_c``).
- Final run of the changed benches at their row corners and seeds:
  ``signoff sim signoff/tapvane.toml cm_shift channel channel_neg
  channel_max channel_min comparator -j 2`` (``build/fb_final``), and
  ``cm_shift`` again after its last change (``build/fb_final_cm`` above).
  Every row was met.

Run times
---------

=================  ============  ===============  ===============  =============
Bench              Runs in CI    Before, a run    After, a run     CPU in CI
=================  ============  ===============  ===============  =============
``cm_shift``       27            126 s to 190 s   2 s to 6 s       73 min to 2.3 min
channel benches    33            29 s to 47 s     20 s to 29 s     20 min to 13 min
``comparator``     12            19 s to 23 s     6 s to 8 s       4 min to 1.3 min
=================  ============  ===============  ===============  =============

The runs in CI count 5 corners, 10 runs at gains of 5 and 20 and 12 seeds
for ``cm_shift`` and ``channel``, the row corners of ``channel_neg``,
``channel_max`` and ``channel_min``, and the planted fault's run of
``function_tt``. The CPU column is the count times the mean run. The three
together fall from about 97 to about 17 CPU minutes. We could not time
``.ci/run`` itself here within two simulations at once, so its new length is
not measured.

Tests
-----

``tests/benches.test`` checks ``cm_shift`` against the ideal amplifier as
before, and also against an OTA of gain 20 whose drive saturates as tanh,
so the crossings need several secant steps: the known shifts must read back
within 5 uV in at most 12 operating points (the chord alone takes 15), and a
drive that saturates at 0.4 V must fail the deck. ``comparator`` is checked
against an ideal master and slave latch with a known offset of either sign,
which must read back on the ramp's 0.1 mV grid, and offsets beyond either
end of the ramp must fail the deck.
