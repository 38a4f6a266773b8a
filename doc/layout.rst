OTA core layout
===============

``ota_core`` is drawn in Magic by ``layout/ota_core.tcl``, which places the
kit's own device generators and joins them with straight m1 to m4 wires.
``make layout`` runs it and writes ``build/layout/ota_core.gds``. Every device
size is in the table at the top of the script. ``doc/ota_core_layout.png`` is
generated from the GDS by ``klayout -zz -r layout/png.py``.

.. image:: ota_core_layout.png

Floorplan
---------

The core is built in four bands, from the bottom:

- the bias mirrors and CMFB tails (M17, M43, M5, M4, M48, M3, M18), all at
  L = 4 um;
- the input quad (M1, M2) with its dummies, the four CMFB stacks with theirs,
  the sinks M15 and M16 and the Rz resistors R1 and R2 on the outside;
- stage 2 (M13, M14) on the outside, then the controlled loads (M8, M9),
  their cascodes (M44, M45), the CMFB diodes (M11, M12) and the cascode bias
  (M46, M47) in the middle, all in one n-well;
- the fixed-load diode M10 with the Miller capacitors C1 and C2 on either
  side, and the fixed loads M6 and M7 above it.

Inside a device the sources are strapped on the lowest m2 track and the
drains on the next one, and the gate contacts are joined by an m1 bar on the
upper side. Each row of guard rings has an m2 rail along its lower side, and
the rails meet m3 spines at the left and right edges (``vdd`` on the two
upper bands, ``vss`` on the two lower ones). Connections between devices run
down or up in m3 to m2 tracks in the two channels between the bands, one
track for each net (nets whose spans do not overlap share one). The top plate
of each Miller capacitor is taken up in m4 and over to the drain drop of its
fixed load.

Every port is labelled on m3 in the top cell. ``sensep`` and ``sensen`` are
short m3 stubs above the stacks and stay apart from ``outp`` and ``outn``,
which are labelled on the drops from R1 and R2.

Matching
--------

- The input quad has two rows of 16 fingers. The drain columns run
  A B B A A B B A in the lower row and B A A B B A A B in the upper one (A is
  M1, B is M2), so both devices have their centroid at the quad's centre.
  M1 takes its gates from the upper contact row and M2 from the lower one.
- The four CMFB stacks share one diffusion in the order sense A, sense B,
  reference B, reference A, so each pair is symmetric about the middle of
  the diffusion. Neighbouring stacks share their end columns (``ta``,
  ``dcm``, ``tb``, ``dref``, ``ta``), and every device of a stack is its own
  finger.
- M6 and M7, M8 and M9, M44 and M45, M11 and M12, M13 and M14, and M15 and
  M16 are placed as mirror images about the centre line.
- Every matched array has dummy fingers at its ends. Where the source is a
  supply the dummies are in the same diffusion and tied to it. The quad and
  the stacks have separate two-finger dummies on ``vss`` (see the note on the
  input-quad dummies).
- Every device has its own guard ring (p-tap to ``vss``, n-tap to ``vdd``).
  Devices taller than 28 um are split into units no wider than 28 um, which
  keeps each diffusion within 15 um of a tap (see the note on latch-up tap
  distance).
- The thick-oxide marker of the native stack devices is drawn by the
  generator over each whole device.

Area
----

The core is 204.5 um by 233.9 um. ``signoff run signoff/ota_core.toml``
reports ``ota_core.area_um2`` = 47,826 um2, inside
the 50,000 um2 budget. The CMFB loads and diodes with their cascodes fill
the widest band, which sets the width.

Results
-------

The same run passed DRC (KLayout deck and Magic's full rules), LVS, the
capacitance extraction, the planted layout fault and the row ``ota_gbw``.
The ``ota`` testbench measures the open-loop unity-gain frequency of the
differential gain with 1 pF and 10 kOhm to ``vcm`` on each output and the
feedback network's units on the outputs, with the operating point held by
1 MH inductors that close the loop at DC only.

.. list-table:: ``ota gbw_mhz``, limit 45 MHz
   :header-rows: 1

   * - Netlist
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Extracted layout
     - 136.6
     - 199.6
     - 125.2
     - 149.6
     - 99.0
   * - Schematic
     - 137.9
     - 196.8
     -
     -
     - 103.6

The schematic row comes from ``signoff sim signoff/ota_core.toml ota --corner
tt,ss_cold,ff_hot --schematic -j 2 --out build/run-layout/schematic``; ss_hot
and ff_cold were not run on the schematic. The gain falls more slowly than
20 dB per decade between 10 MHz and the crossing because of the zero of Rz
and Cc, which is why the frequency is above gm1/(2 pi Cc).

Wiring capacitance
------------------

The run's extraction gives 6,383 fF of wiring capacitance in all
(``ota_core.wiring_fF``). The table sums, for each main net, every
capacitor of ``build/extracted/ota_core.spice`` (written by ``signoff extract
signoff/ota_core.toml ota_core``) that touches the net, to ground and to other
nets.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - ``s1p``, ``s1n``
     - 346, 353
   * - ``outp``, ``outn``
     - 171, 171
   * - ``inp``, ``inn``
     - 112, 119
   * - ``tail``
     - 119
   * - ``zp``, ``zn``
     - 105, 105
   * - ``dcm``, ``dref``
     - 580, 296
   * - ``cp``, ``cn``
     - 207, 208
   * - ``pfix``
     - 314
   * - ``pcas``
     - 130
   * - ``ib``
     - 286
   * - ``vcm``
     - 105
   * - ``sensep``, ``sensen``
     - 26, 26

``dcm`` is the largest because it reaches the gates of M8, M9 and the three
units of M11 across the whole middle band.

In the channel
--------------

``signoff/tapvane.toml`` gives ``ota_core`` its layout key, so every row of
the channel is simulated on the extracted core (the table Results at the corners). The
extracted column below is from that sign-off run. The schematic column is
``signoff sim signoff/tapvane.toml closed_loop dm_loop cm_loop --corner tt
--schematic``.
Both use the schematic netlists of ``bias`` and ``feedback``.

.. list-table:: tt
   :header-rows: 1

   * - Figure
     - Extracted core
     - Schematic core
   * - ``closed_loop bw_mhz``
     - 11.52
     - 12.75
   * - ``closed_loop gain_err_pct``
     - 0.449
     - 0.450
   * - ``dm_loop pm_deg``
     - 69.1
     - 67.7
   * - ``dm_loop ugf_mhz``
     - 6.98
     - 7.48
   * - ``cm_loop pm_deg``
     - 64.3
     - 64.0
   * - ``cm_loop ugf_mhz``
     - 5.72
     - 6.21

The wiring on ``s1p``, ``s1n`` and the outputs lowers the closed-loop
bandwidth by 10% and the loop crossings by 7 to 8%. The schematic core was
run at tt only.
