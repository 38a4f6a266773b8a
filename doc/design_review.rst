Design review
=============

The architecture was reviewed before design work began by reviewers who had no
part in it and worked from the requirements and the plan only. A second
reading of the plan added cases 11 and 12. Every case below was fixed in the
plan before the circuits were drawn. The last column names the run or test
that covers it and says plainly what has not been run yet. All runs named
here are in the sign-off run, with ``ota_core`` simulated from its extraction
and the other leaves on their schematics, at the five corners of the
configuration unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The CMFB sense gates shared the net of the stage-2 drains inside
       ``ota_core``, so a probe at the outputs could not open the CMFB loop
       and ``cm_loop`` would report the margin of the outer path through Rf.
     - high
     - Sense gates on their own ports ``sensep`` and ``sensen``, joined in
       ``tapvane``. The loop probes sit between the drains and the joined
       node.
     - ``cm_loop`` at every corner. A copy of the cell with the sense gates
       tied back was simulated once at tt and showed no crossover (loop gain
       -50.8 dB at 1 kHz). It is not a planted fault yet.
   * - 2
     - Latch and logic on one clock edge made the search read the previous
       trial's decision. A +5 mV offset ended at code 48 with -3.25 mV left.
     - high
     - Latch fires on the falling edge, logic registers ``q`` on the rising
       edge, and ``cmp_en`` rises at reset release.
     - ``channel`` and ``channel_neg`` (rows ``search_code_positive`` and
       ``search_code_negative``). The logic testbench fails a comparator
       that answers one period late (planted case in ``tests/logic``).
   * - 3
     - pfet_01v8 diodes take about 1.25 V at ss_cold, so the native sense
       devices lost their drain headroom and the CM shift reached 33 mV.
     - high
     - CMFB diodes and controlled loads, the preamp mirror and the DAC
       switches in pfet_01v8_lvt, diodes in weak inversion.
     - ``cm_shift`` at every corner, and ``headroom_op`` with the outputs
       forced to 1.15 V and 0.65 V (row ``sense_headroom``, see case 13).
   * - 4
     - Iu mirrored from the fixed bench reference made the trim step follow
       the poly sheet resistance, leaving +/-13.7 mV of range at ff_cold.
     - high
     - ``dac_ref`` forces ``vcm`` across Rin units so that Iu Rin holds at
       every corner. The half unit centres the residual.
     - ``trim_range`` and ``dac_ref`` at every corner, and the rows
       ``range_top`` and ``range_bottom`` (``channel_max`` and
       ``channel_min`` with +15.5 mV and -15.5 mV planted at ff_cold and
       ss_hot).
   * - 5
     - The ss_hot bandwidth budget left out extraction and the cap_high MIM
       corner, giving 2.7 to 3.1 MHz.
     - high
     - GBW budget of 65 MHz at tt on the schematic.
     - ``closed_loop`` at every corner on the extracted core (8.80 MHz at
       ss_hot).
   * - 6
     - A single native sense device is about 0.8 um2, so the CM set point
       would wander by 12 mV (1 sigma).
     - medium
     - Sense devices as series stacks of about six 0.9 um devices.
     - Rows ``cm_shift_mismatch`` and ``startup_mismatch`` over 12 seeds.
   * - 7
     - The polarity of summing nodes, DAC, comparator and search was unstated,
       and any one wrong link runs the search to a rail.
     - medium
     - Polarity table in the architecture, kept in ``design/tapvane.spice``.
     - ``channel`` and ``channel_neg``, each ending on its own side. The
       planted fault with the preamp inputs swapped ends at code 0 with
       22 mV left and fails ``function_tt`` in the sign-off run.
   * - 8
     - The mixer's 50 Ohm gives a gain of 9.52 from the source, and a 1 um
       stage 1 costs another 0.77%.
     - medium
     - Gain defined from the input pins, L about 2 um in stage 1.
     - ``closed_loop`` prints the gain from the pins and from the source.
   * - 9
     - A 1.5 mV (3 sigma) comparator needs about 316 um2 a device.
     - medium
     - Comparator budget of 3 mV (3 sigma), paid for by the half unit.
     - Row ``comparator_offset`` over 12 seeds.
   * - 10
     - Whole-channel transients over 17 runs could take 9 to 17 minutes of
       CI on their own.
     - medium
     - 60 s CPU budget a run, 18 us simulated, supply bench without logic.
     - The times of one ``channel`` run and of CI are in the README.
   * - 11
     - The half unit's direction was undefined. With a bit on steering to
       ``iop``, the natural reading makes the half unit add trim during the
       search, so the residual after ``done`` spans 0.25 to 0.75 mV instead
       of staying centred.
     - high
     - ``half`` = 1 steers the half unit to ``ion`` and 0 to ``iop``, in the
       DAC, the logic and the notes. Iu is set 2% above 0.25 uA so that the
       shorter end still covers 15.75 mV.
     - ``trim_range`` at every corner, the logic testbench's boundary cases,
       and rows ``residual_positive`` and ``residual_negative`` at tt.
   * - 12
     - A signed ``vos_after_mv`` lets a run left at -5 mV pass ``max = 1``, a
       CM shift of -30 mV passes ``max = 15``, and a channel whose outputs
       ignore the input reads 0 mV.
     - medium
     - ``vos_after_mv`` and ``shift_mv`` are magnitudes. ``channel`` fails
       unless ``done`` rises in time and the tone's gain is within 3% of
       10 Rin/(Rin + Rs).
     - ``channel``, ``channel_neg`` and row ``channel_gain``. The cases in
       ``tests/benches.test`` run the channel deck on an ideal channel with
       dead outputs, a gain 10% off and no clock, and each must fail.

Review of the first channel
---------------------------

A reading of every netlist, bench and document of the first channel, with the
benches rerun at tt and at the crossings, found the cases below. Each is
repaired, and the last column names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The sense pairs ran at gm/ID 5.4, so 1.13/(gm/ID) gave 0.21 V of linear
       range against the 0.25 V swing of each output, and the top sense device
       had a VDS - VDSAT of -73 mV at the 1.15 V peak at ss_cold.
     - medium
     - Stacks of eleven 16.8/0.9 natives at 40 uA (gm/ID 4.0 at tt, 4.5 at
       ss_cold), and CMFB diodes at W/L 1600 in weak inversion that hold
       ``dcm`` near 1.0 V at ss_cold. The controlled loads are cascoded to keep
       the stage-1 gain.
     - Row ``sense_headroom`` (``headroom_op``, 50 mV at every corner), the
       sense gm/ID table of ``make optable``, ``cm_shift`` and ``cm_loop`` at
       every corner and ``cm_shift_mismatch`` over the seeds.
   * - 14
     - The comparator's offset held each of 12 seeds within +/-3 mV, but a
       mean of +0.76 mV and a sigma of 0.95 mV give 3.6 mV as mean plus
       3 sigma.
     - medium
     - Preamp pair in nfet_01v8, its mirror at W 40 L 8, and kickback dummies
       in the latch. Over 12 seeds the mean is +0.20 mV and the sigma 0.70 mV,
       and over 100 seeds mean -/+ 3 sigma spans -1.90 to +2.16 mV.
     - Rows ``comparator_offset_3sigma`` (+/-2.5 mV) and
       ``comparator_offset_mean`` (+/-0.5 mV) over 12 seeds, beside
       ``comparator_offset``, and the 100-seed record of ``make mismatch``.
   * - 15
     - ``cmp_en`` was raised only in START, so a reset released near a clock
       edge could move the state out of START while ``cmp_en`` stayed in
       reset, and the search ran with the preamp off to a rail.
     - medium
     - A two-flop synchroniser releases the state register on one edge, and
       ``cmp_en`` is its top bit. ``done`` rises on edge 15, and the channel
       bench's timeline moved by 2 us.
     - ``tests/logic`` releases the reset at twelve phases, within 1 ps to
       1 ns of a rising edge on either side among them. ``channel`` and
       ``channel_neg`` at tt end at codes 41 and 22. No gate-level simulation
       with timing has been run.
   * - 16
     - ``channel`` started ``waiting`` and ``after`` at 0, so a failed meas
       read as a trimmed channel.
     - low
     - Both start at a 1 kV sentinel that fails the deck, and every window is
       checked against the end of the run, because ngspice returns 0 for an
       ``avg`` window wholly outside it.
     - Cases ``channel-window-outside``, ``channel-window-reversed`` and
       ``channel-offset-unmeasured`` in ``tests/benches.test``.
   * - 17
     - The documents gave stage 2 as 800/1 (1000/1 in the netlist) and the
       logic's input bridges a 0.8 V to 1.0 V band (one 0.9 V threshold in
       the bench).
     - low
     - Both corrected. The operating-point table of the amplifier note is
       written by ``scripts/op_table.tcl``, which reads every size from the
       ``ota_core`` netlist.
     - ``make optable`` regenerates ``doc/amplifier_op.rst``.
   * - 17b
     - ``benches/measure.tcl`` computed the loop gain of the double injection
       and the HD3 with its own complex arithmetic and DFT, which ngspice
       does in the deck.
     - low
     - The loop decks compute the loop gain with complex ``let`` and find the
       crossing and the phase with ``meas ac``, and ``hd3`` uses ``fourier``
       over the last whole period. ``measure.tcl`` is gone.
     - ``tests/benches.test`` runs the decks on stand-ins: a two-pole loop of
       known margin, a cubic of known HD3, a swapped sign, a gain below 1, a
       missing injection and a record shorter than a period, each against its
       analytic answer or a failing exit.

Review of the signed-off channel and of the gain steps
------------------------------------------------------

A reading of the signed-off channel found cases 18 to 21 under its passing
sign-off, and a review of the plan for the gain steps and the I/Q pair, by a
reviewer who had no part in it, found cases 22 to 25. Each was fixed in the
plan before the gain steps were built. The parts of cases 23 and 24 that
belong to the I/Q pair are covered by the pair's rows.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - ``ota`` drove the core's inputs from ideal sources and read the unity
       crossing, 136.6 MHz at tt and 125.2 MHz at ss_hot, past -180 deg
       where Cc and Rz flatten the gain. On the one-pole slope the core has
       74.9 MHz at tt and 61.6 MHz at ss_hot.
     - medium
     - The locked row ``ota_gbw`` reads \|A\| f at 1 MHz, with the inputs
       driven through the summing nodes' own impedance, (Rin + Rs) \|\| Rf
       with the switches' Ron (1040 Ohm at tt), and the DAC outputs' 40 fF.
       The deck fails when 1 MHz is not on a slope of -18 to -22 dB a
       decade.
     - ``signoff run signoff/ota_core.toml`` on the extraction: 60.9 MHz at
       ss_hot, 74.0 MHz at tt. ``tests/ota.test`` runs a stand-in with a
       level part past its slope, whose crossing lies near 500 MHz, and
       reads its 50 MHz within 2 %.
   * - 19
     - The CMFB sense and reference stacks were mirror-symmetric only, with
       their centroids 26.2 um apart, and M44/M45 and M11/M12 had no
       dummies.
     - medium
     - Each sense stack is interleaved with its reference stack, the two
       pairs about one centre, with dummies at the ends of the M44/M45 and
       M11/M12 arrays. The OTA core layout note lists every matched group's
       centroid and says where a dummy is missing and why.
     - ``make layout`` prints every centroid. The four stacks share
       (42.135, 53.445) um. DRC, LVS and the planted layout fault pass in
       ``signoff run signoff/ota_core.toml``. No mismatch run of the drawn
       gradient has been made.
   * - 20
     - ``closed_loop``, ``dm_loop``, ``cm_loop``, ``cm_shift``, ``hd3`` and
       ``noise`` rebuilt the amplifier without the channel's estimated wire
       loads.
     - low
     - The subcircuit ``amplifier`` in ``design/tapvane.spice`` holds the
       core, the feedback, the gain decode and the wire loads, and the
       channel instantiates it. Every loop bench includes
       ``benches/amplifier.inc``, which adds the next stages' loads.
     - Every amplifier row of the sign-off run.
   * - 21
     - The mismatch, corner, crossing and model-record tables said "on the
       schematic" for figures whose ``ota_core`` came from its extraction.
     - low
     - The table scripts read the run's netlists and name the source above
       each table, as the datasheet's script does.
     - ``tests/report.test`` and ``tests/records.test``, with a run folder of
       each kind and one with neither netlist, which fails.
   * - 22
     - A shunt across the summing nodes at 14 dB would have raised the noise
       gain over the gain to 2.26, so a code found at 20 dB would leave
       1.2 mV at 3 sigma at 14 dB. The corners without mismatch cannot see
       it.
     - high
     - A second Miller capacitor of 0.83 Cc with its own Rz is switched in
       at 14 dB at the stage-1 side, and the logic applies a gain change
       only in reset or after ``done``.
     - Rows ``offset_gain_change_5`` and ``offset_gain_change_20``
       (``gain_change``, 12 seeds at tt), ``dm_pm_gains`` at every corner,
       and the gain-change cases of ``tests/logic``. The planted fault
       ``lowgain_wrong_bit`` is caught by ``dm_pm_gains``.
   * - 23
     - The I/Q gain difference has a sigma of sqrt(2) su sqrt(1 + 1/N), so
       today's 0.55 % unit gives 0.071 dB at 1 sigma.
     - medium
     - One res_high_po_5p73 unit of L 17 um for every resistor of the
       channel, 0.247 % from the kit's mismatch model.
     - A 400-unit Monte Carlo at tt gave 0.236 % (note on the resistor unit
       sigma). Rows ``gain_step_low`` and ``gain_step_high`` over 12 seeds.
       The I/Q match rows of case 33.
   * - 24
     - The closed-loop phase at 1 MHz is about f/K with K = 8.2 MHz, so
       2 % of bias mismatch between I and Q gives 0.59 deg at 3 sigma.
     - medium
     - Rows judged at 26 dB, and the reference mirrors grown about four
       times or moved to nfet_01v8.
     - Row ``iq_gbw_match`` (``iq_split``, 12 seeds at tt) and the phase
       rows of case 33.
   * - 25
     - At 26 dB the loop is overdamped, so the bandwidth is 0.46 of the
       gain-of-10 figure, about 4.1 MHz extracted, not 11/21 of it.
     - low
     - Budget of 3.5 MHz at 26 dB, with the switches' and larger units'
       capacitance.
     - Row ``cl_bw_gains`` at every corner: 4.23 MHz at ss_hot at a gain
       of 20.

Review of the gain steps as signed off and of the pair's margins
----------------------------------------------------------------

A reading of the signed-off gain steps, with short runs of ``gain_change``,
``gain_steps`` and ``noise`` on the schematic, found cases 26 to 29, and a
review of the plan for the pair's margins and the drawn channel found cases
30 to 34. Case 29 belongs to the model, and cases 30 and 32 to the drawn
feedback, trim DAC and reference, which are not built yet and stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The switch-side plates ``wp`` and ``wn`` of the 14 dB capacitors
       were joined only to the drains of M49 and M50, so they floated at
       gains of 10 and 20. At ss_hot the first change to 5 after start-up
       moved the output CM by 180 mV, and ``gain_change`` timed only a later
       change and never 20 to 5.
     - high
     - Keepers M55 and M56 in ``ota_core`` hold each plate at ``hold``, a
       replica of stage 1's output level, while its capacitor is out.
       ``gain_change`` presets the plates to either rail until 5 us, then
       times the first switch-in and every change, 20 to 5 included.
     - Row ``gain_settle`` at every corner in the sign-off run, plates preset
       to ``vss``: 0.160 us at worst (ss_hot). With the plates preset to
       ``vdd`` the same bench at the five corners gave the same worst
       (engineering note on the floating plates).
   * - 27
     - ``gain_5``, ``gain_10`` and ``gain_20`` were judged on nominal devices
       only. At ff_hot over 12 seeds the gain at 20 spread from -0.108 to
       -0.046 dB, mostly from the single Rin unit, which the step rows share
       and so cannot see.
     - medium
     - Rin is a 2 by 2 series-parallel array of the unit (same value and
       noise, half the sigma), and the three gain rows also run over 12
       seeds.
     - Rows ``gain_5_mismatch``, ``gain_10_mismatch`` and
       ``gain_20_mismatch`` (12 seeds at tt): -0.019, -0.021 and -0.023 dB
       at worst. ``make mismatch`` records the three gains over 12 seeds at
       ff_hot.
   * - 28
     - The datasheet said that the input noise does not move with the
       gain. At ss_hot ``noise`` gave 14.84 nV/rtHz at a gain of 5 against
       13.74 at 10, because Rf's and the OTA's noise referred to the source
       scale with 1/G and NG/G.
     - low
     - The datasheet says that the noise moves with the tap, and the noise
       stretch row also runs at 5 and 20.
     - Row ``noise_gains`` (stretch) at every corner: 14.84 nV/rtHz at a
       gain of 5 at ss_hot, against 13.75 at 10 (``noise``).
   * - 31
     - ``trim_sar`` took the pins at the reset release, so a start-up with
       ``g1 g0`` at 10 searched at 14 dB, where the comparator's offset
       referred to the source doubles and the offset budget after trim sums
       to 1.11 mV.
     - high
     - ``trim_gain`` drives 00 (20 dB) from the release until ``done`` and
       the registered pins after it.
     - Rows ``search_at_20db`` (0 V on both gain lines during the search,
       started at 5 and at 20) and ``offset_trimmed_14db`` (0.249 mV at
       worst, ss_hot) at every corner, and the gain-register cases of
       ``tests/logic``.
   * - 33
     - With about 2 % of bias mismatch between I and Q, the phase difference
       at 1 MHz reaches 0.66 to 0.77 deg at 3 sigma. A smaller Miller
       capacitor at 26 dB would have taken the CM loop below its row.
     - high
     - ``iref_split`` and the bias bank's mirrors sized for about 0.9 % of
       gain-bandwidth difference (1 sigma), with the Miller capacitors left
       as they are.
     - Rows ``iq_gbw_match`` (0.63 %, 1 sigma of 12 seeds at tt) and
       ``iq_phase_match`` (-0.150 to +0.198 deg, mean plus and minus 3
       sigma), with ``iq_image_rejection`` at 58.2 dB at worst.
   * - 34
     - With one Rin unit the pair's gain difference is 0.093 dB at 3 sigma,
       and the channel's mean at 26 dB at ff_hot (-0.082 dB) leaves the
       worst of 12 seeds at about -0.100 dB even with the 2 by 2 array.
     - medium
     - Rin's 2 by 2 array, and A0 raised at ff_hot so that the mean at
       26 dB stays within 0.06 dB at every corner.
     - Row ``iq_gain_match`` (-0.028 to +0.032 dB, mean plus and minus 3
       sigma of 12 seeds at tt) and rows ``gain_5`` to ``gain_20`` at every
       corner: the mean at 26 dB is -0.029 dB at worst (ff_hot).
