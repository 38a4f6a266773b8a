CM margin at tt
===============

The CM margin at tt and a gain of 10 is 59.9 deg on the extracted core
(``signoff sim signoff/tapvane.toml cm_loop --corner tt``, run
``build/core_final_loops``), 0.1 deg under the architecture's 60 deg budget
at tt. The row ``cm_pm`` (at least 45 deg) is met with 55.7 deg at ff_cold,
and the gain-step budget of 50 deg with 55.0 deg at ff_cold and a gain of
20.

Cause
-----

The margin was taken in three steps, each read at tt and a gain of 10:

==========================================  ==========  ===========
Core                                        Schematic   Extracted
==========================================  ==========  ===========
CMFB mirror at L = 1.25 um                  63.8 deg    62.8 deg
Load cascodes M44, M45 at L = 1 um          62.0 deg
Input cascodes and plate keepers            61.6 deg    59.9 deg
==========================================  ==========  ===========

The first row is from the OTA core layout note as it stood before these
changes. The second ran the previous schematic through a scratch copy of
the configuration (run ``build/core_exp_head``). The input cascodes cost
0.4 deg on the schematic, and the extraction now costs 1.7 deg against
1.0 deg before.

Attempts
--------

Each was a scratch copy of the core's netlist, run with ``cm_loop`` at tt
on the schematic:

- Plate keepers left out (their drains on a spare node): 61.6 deg, the same
  as with them (run ``build/core_exp_nokeep``).
- Input cascodes at half width (50/0.5): 61.6 deg (run
  ``build/core_exp_w50``). The capacitance of the cascodes is not the cause.
- 2 pF from ``ncas`` to the tail, which holds the cascode gates to the tail
  at the crossover: 61.4 deg (run ``build/core_exp_byp``). The diode node
  of the cascode bias is not the cause.

None gave back the 0.4 deg of the input cascodes, and the larger loss came
with the load cascodes, which the gain at ff_hot needs. We keep the core as
it is and record the margin at tt as under its budget.
