Differential margin lost to the tap switches
============================================

A sweep of the switch finger width in ``feedback`` at tt on the schematic, at
a gain of 10, gave a differential margin of 58.7 deg with 48 um fingers and
58.6 deg with 1 um fingers, both below the 60 deg goal of the gain steps.
These runs used the 2.85/7.52 resistor unit, and 12 um fingers gave 64.3 deg.
The same loop without switches had 67.7 deg. Each width was a scratch copy
of the cell run with ``signoff sim ... dm_loop --corner tt --schematic``.

Cause
-----

The summing node already carries the input pair's gate capacitance, so its
pole with Rin || Rf sits a few times above the loop's crossover. Every
switch has one end on the summing node, and the always-on Rin switch has 20
fingers, so wide fingers add their channel and junction capacitance there.
Narrow fingers add Ron to both paths instead, which raises the resistance
that drives the same node. Either way the pole moves down.

Fix
---

The fingers are 12 um wide, with Ron at 5.8 % of each path at tt. With the
5.73/17 unit the margin is 63.0 deg at tt and 60.2 deg at ff_cold, the worst
corner. Fingers of 6 um gave 63.2 deg at tt but 62.0 deg against 62.3 deg
at ss_cold, and a 6 um finger falls outside the model bin of the wider
switches, so the ratio of the paths would no longer hold over corners.

Attempts
--------

The attempts at the 65 deg budget of the DM margin at a gain of 10, each
``dm_loop`` at tt on the schematic:

========  ==============  ============  =========
Attempt   Resistor unit   Finger width  DM margin
========  ==============  ============  =========
1         2.85/7.52       1 um          58.6 deg
2         2.85/7.52       12 um         64.3 deg
3         2.85/7.52       24 um         62.5 deg
4         2.85/7.52       48 um         58.7 deg
5         5.73/17         6 um          63.2 deg
6         5.73/17         12 um         63.0 deg
7         5.73/17         24 um         61.2 deg
========  ==============  ============  =========

The budget is missed by 2 deg while the row's 55 deg holds at every corner,
and the budget stands in the pending list with the best figure.
