Trim logic through OpenROAD
===========================

``trim_sar`` goes through the kit's stock OpenROAD flow (ORFS, platform
sky130hd) at its 1 MHz calibration clock. ``flow/config.mk`` sets the design
and ``flow/constraint.sdc`` its constraints, and ``flow/flow.tcl`` runs the
flow into ``build/flow`` and judges the routed block. ``make flow`` builds it
with the GDS, and the command bench ``flow`` of the channel's configuration
runs the same script, which only reads when the results are up to date.

Setup
-----

- Synthesis reads the SystemVerilog with ORFS's slang front end.
- The flow repairs both corners (``CORNERS = slow fast``) with a hold margin
  of 0.1 ns. The slow corner is ``ss_n40C_1v60``, because at 1.60 V the
  cold view of the kit is slower than the 100 C one. The fast corner is
  ``ff_n40C_1v95``, the fastest view of the kit, 30 mV below the channel's
  top supply.
- The die is 70 um by 70 um with a 50 um core. Every cell is padded by one
  site, so a ``conb_1`` never sits against a cell that breaks the kit's
  npc.2 rule beside it.

Constraints
-----------

=========== ==================================================================
Port        Constraint
=========== ==================================================================
clk         1000 ns, propagated after the clock tree
cmp         0 to 400 ns after the falling edge, the latch's decision window
g           0 to 400 ns after the rising edge, from a register on ``clk``
code, half  100 ns before the next rising edge, 5 fF load (a kit buffer)
cmp_en      as ``code``
done        as ``code``
gain        as ``code``, with the path from ``g`` false
rst_n       500 ns from the port, hold path false, because the release
            passes the two-flop synchroniser
=========== ==================================================================

The path from ``g`` straight to ``gain`` is used only in reset, while no
search runs, so it is not timed. The register behind ``gain`` is timed from
``g`` as any other input.

Sign-off figures
----------------

The script times ``6_final.odb`` with the final SPEF in one OpenROAD
session for each corner, with one Liberty loaded, the flow's SDC and a 5 %
derate (cell and wire delays 0.95 early and 1.05 late). It counts the
router's DRC markers, antenna violations and slew, capacitance and fanout
violations, and fails when a report is missing or a loaded net has no
parasitics. From ``signoff sim signoff/tapvane.toml logic flow``:

=============================== ==========
Figure                          Result
=============================== ==========
Violations                      0
Worst setup slack               98.39 ns
Worst hold slack                0.210 ns
Cells (logic, taps)             85, 30
Flip-flops                      23
Die area                        4,900 um2
=============================== ==========

The cell counts and the die area come from the flow's final metrics
(``build/flow/logs``). The worst setup path runs from ``cmp`` into ``code[3]``, and the worst hold
path is the synchroniser's second flop at the fast corner. The gain
register's hold paths from ``g`` keep 0.32 ns at the fast corner after the
flow's hold repair. A run from synthesis took 69 s of wall time on two cores
(``make flow`` after the gain register was added), and the bench then reads
in a few seconds.

Traps met
---------

- ORFS reads the clock period for ABC from the ``-period`` word of the SDC
  with ``sed``, so the period is a literal there.
- ORFS does not rebuild when ``config.mk`` changes, so the script deletes the
  results and starts again when the configuration is newer.
- The ``finish`` target writes the GDS again on every ``make``, because its
  rule depends on a phony check. The bench stops at the final report.
- OpenROAD crashes in ``sta::max_fanout_violation_count`` unless
  ``report_check_types`` has run in the session.
- OpenSTA takes one of ``-early`` and ``-late`` for each
  ``set_timing_derate``, so the derate is two commands.
- The final SPEF is the flow's one extraction, used at both corners.
