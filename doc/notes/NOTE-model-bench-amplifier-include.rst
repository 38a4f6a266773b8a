Model bench stopped by the amplifier fragment
=============================================

After the loop benches moved to the shared amplifier fragment, the first
sign-off run gave no value for ``model_bw`` and ``model_cl_bw`` at any corner.
The ``model`` bench's run of ``closed_loop`` stopped with ``Cannot read
environmental variable ROOT``, and with it set, with ``unknown subckt`` for
the kit's standard cells.

Cause
-----

``closed_loop.sp`` now includes ``$ROOT/benches/amplifier.inc``. signoff sets
``ROOT`` for the decks that it runs itself, but ``benches/model.tcl`` runs
ngspice on its own copy of the deck. The bench's ``cell`` list also named only
the analog leaves, so the gain decode's buffer, inverter and OR cells were
missing from its netlist.

Fix
---

``benches/model.tcl`` sets ``ROOT`` to the project's root before it runs
ngspice, and the bench lists ``sky130_fd_sc_hd__buf_2``, ``inv_1``, ``or2_1``
and ``or2b_1`` among its cells. The bench then fitted every corner in the
sign-off run, with the model within 3.2 % to 3.7 % of the transistors.
