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

The core is built in five bands, from the bottom:

- the bias mirrors and CMFB tails (M17, M43, M5, M4, M48, M3, M18), all at
  L = 4 um;
- the input quad (M1, M2) with its dummies, the CMFB stacks in two rows with
  theirs, the input cascodes M51 and M52 with their bias diode M53 in the gap
  right of the stacks, the sinks M15 and M16, and the Rz resistors R1 and R2
  with R3 and R4 just outside them;
- stage 2 (M13, M14) on the outside, then the controlled loads (M8, M9),
  their cascodes (M44, M45), the CMFB diodes (M11, M12) and the cascode bias
  (M46, M47) in the middle, all in one n-well, with the switches M49 and M50
  on top of M11A and M12A and the cascode diode's feed M54 at the right
  end;
- the fixed-load diode M10 with the Miller capacitors C1 and C2 on either
  side and the 14 dB capacitors C3 and C4 over it, and the fixed loads M6
  and M7 above, with the hold replica M57 at the left end of their row;
- above the n-well, the plate keepers M55 and M56, each over its capacitor,
  and the hold replica's sink M58, with their own channel on top.

Inside a device the sources are strapped on the lowest m2 track and the
drains on the next one, and the gate contacts are joined by an m1 bar on the
upper side. Each row of guard rings has an m2 rail along its lower side, and
the rails meet m3 spines at the left and right edges (``vdd`` on the two
upper bands, ``vss`` on the two lower ones). Connections between devices run
down or up in m3 to m2 tracks in the two channels between the bands, one
track for each net (nets whose spans do not overlap share one). The top plate
of each Miller capacitor is taken up in m4 and over to the drain drop of its
fixed load.

The 14 dB branch is drawn as follows:

- M49 takes ``s1p`` from the drain drop of M6, which passes beside it, and
  its drain rises in m3 and crosses in m4 to the top plate of C3. M50 and C4
  are the mirror image on ``s1n``.
- The lower plate of C3 comes down in m3 and runs out in m4 under band 1 to
  an m3 drop at the left edge, which reaches R3. R3 takes ``outp`` from the
  same channel track as R1.
- The rings of M49 and M50 touch the rings of M11A and M12A and lie in the
  band's n-well, so they have no tie of their own. Their gates have contact
  bars on both sides (an unjoined contact at L = 0.35 um is under the m1 area
  rule) and share one m2 track under band 1.

C3 and C4 sit over M10 in the m3 gaps between the ``pfix`` drop on the centre
line and the ``s1p`` and ``s1n`` drops, and M49, M50, R3 and R4 use space that
was empty.

The plate keepers are drawn as follows:

- Each top plate rises in m4 from its capacitor to its track in the keepers'
  channel, where an m3 pad of 0.5 um by 0.5 um keeps the m3 area rule.
- The keepers are single fingers 0.42 um wide, so their source and drain
  are taken by a via1 inside the diffusion and led outwards in m2.
- The keepers' band lies above the ``vdd`` spines, so its ``vss`` rail comes
  up in m3 outside the right spine from band 3, and ``ib`` comes up outside
  the left spine from the lower channel.

M51 and M52 sit side by side rather than as mirror images. A threshold
offset between the cascodes reaches the input divided by the input devices'
own gain, so their placement does not set the offset.

Every port is labelled on m3 in the top cell. ``sensep`` and ``sensen`` are
labelled on their m3 jogs between the two stack rows, away from ``outp`` and
``outn``, which are labelled on the drops from R1 and R2. ``lowgain_n`` is
labelled on an m3 stub on its gate track.

Matching
--------

- The input quad has two rows of 16 fingers. The drain columns run
  A B B A A B B A in the lower row and B A A B B A A B in the upper one (A is
  M1, B is M2), so both devices have their centroid at the quad's centre.
  M1 takes its gates from the upper contact row and M2 from the lower one.
- Each CMFB stack of 11 series devices is cut after its fifth device, and the
  cut node is joined in m4. The lower row holds the six-device halves in two
  diffusions, sense A with reference A sharing ``ta`` and reference B with
  sense B sharing ``tb``. The upper row holds the five-device halves as four
  diffusions in the mirror order (sense B, reference B, reference A, sense
  A). Each five-device half sits on the other side of the centre at 6/5 of
  the distance of its six-device half, so every stack has 6/11 of its
  fingers in the lower row and its centroid at the same point (table below).
  A linear gradient in either direction then moves the four stacks alike.
- M6 and M7, M8 and M9, M44 and M45, M11 and M12, M13 and M14, M15 and M16,
  M49 and M50, C1 and C2, C3 and C4, R1 and R2, and R3 and R4 are placed as
  mirror images about the centre line.
- The matched arrays have dummy fingers at their ends. In-diffusion dummies
  are tied to the array's source, gate included: ``vdd`` for the loads,
  diodes and stage 2, ``vss`` for the sinks and mirrors, and ``cp`` and
  ``cn`` for M44 and M45, which have one at each end. The M11 array (A, B, C)
  has one at the outer end of M11A and one at the inner end of M11C, and M12
  is its mirror image. The quad and the stacks have separate two-finger
  dummies on ``vss`` at the ends of each row (see the note on the input-quad
  dummies).
- Every device has its own guard ring (p-tap to ``vss``, n-tap to ``vdd``).
  Devices taller than 28 um are split into units no wider than 28 um, which
  keeps each diffusion within 15 um of a tap (see the note on latch-up tap
  distance).
- The thick-oxide marker of the native stack devices is drawn by the
  generator over each whole device.

There are no dummies in these places:

- between the units of one array (M8A and M8B, M11A to M11C and their M12
  mirrors), because each unit has its own guard ring for latch-up. Every
  unit of a pair sees the same ring on the same side, in mirror image.
- at the facing ends of the two lower stack diffusions and at the ends of the
  four upper ones. Their end columns are cut nodes or ``ta``, ``tb``,
  ``dcm`` and ``dref``, which are no supply, so an in-diffusion dummy would
  need a node of its own. Each stack has the same arrangement (one half
  sharing a diffusion below, one half alone above), so the edge effects are
  alike in all four.
- at the inner ends of M6 and M7, which face each other across the centre
  line, so each load has a dummy at its outer end only.
- in M10. A dummy of L = 12 um at each end would run into C1 and C2.
- in the bias replicas M43, M46 and M47, which have no mirror partner in the
  layout, and in the switches M49 and M50, whose on resistance is a small
  part of Rz2.

Centroids
---------

The centroids below are the mean of the finger centres of each group, taken
from the script's placement (``make layout`` prints them) before Magic snaps
each cell to the 5 nm grid. The four stacks agree to the printed digit. For
the passives the table gives the cell centres. The kit's generator puts the
MIM plate 0.73 um left of the cell centre in every capacitor, so the plates of
each capacitor pair are 1.46 um away from mirror symmetry.

.. list-table::
   :header-rows: 1

   * - Group
     - x (um)
     - y (um)
   * - M1, M2
     - -32.105, -32.105
     - 54.507, 54.507
   * - Sense A, reference A, reference B, sense B
     - 42.135 (all four)
     - 53.445 (all four)
   * - M6, M7
     - -37.965, 37.965
     - 225.540
   * - M8, M9
     - -73.330, 73.330
     - 127.612
   * - M44, M45
     - -57.235, 57.235
     - 135.737
   * - M11, M12
     - -29.365, 29.365
     - 127.612
   * - M13, M14
     - -94.835, 94.835
     - 135.737
   * - M15, M16
     - -85.135, 85.135
     - 54.822
   * - M17, M18
     - -87.780, 87.780
     - 14.618
   * - M49, M50
     - -41.035, 41.035
     - 175.447
   * - M51, M52
     - 68.713, 73.963
     - 48.447
   * - M55, M56
     - -18.683, 18.683
     - 240.154
   * - C1, C2
     - -84.000, 84.000
     - 202.042
   * - C3, C4
     - -18.683, 18.683
     - 202.042
   * - R1, R2
     - -95.360, 95.360
     - 39.377
   * - R3, R4
     - -98.730, 98.730
     - 39.377

Before the stacks were split, sense A and sense B took fingers 0 to 21 of one
diffusion and the references fingers 22 to 43, so the sense and reference
centroids were 26 um apart along the row.

Area
----

The core is 217.1 um by 253.9 um. ``signoff run signoff/ota_core.toml``
reports ``ota_core.area_um2`` = 55,163 um2, which misses the architecture's
50,000 um2 budget by 10 %. The core was 212.7 um by 234.3 um before the
input cascodes and plate keepers, and the keepers' band above the n-well
adds 16.4 um of height. The widest band is the bias band with M17 and M18,
which sets the width.

Results
-------

The same run passed DRC (KLayout deck and Magic's full rules), LVS, the
capacitance extraction, the planted layout fault (a drain strap of the input
quad on the other side, caught by LVS) and the row ``ota_gbw``. The ``ota``
testbench reads the gain-bandwidth of the differential open-loop gain on its
one-pole slope (|A| f at 1 MHz), with ``lowgain_n`` at ``vdd``, the inputs
driven from the summing nodes' source impedance, and 1 pF, 10 kOhm and the
feedback network on each output.

.. list-table:: ``ota gbw_mhz``, limit 45 MHz
   :header-rows: 1

   * - Netlist
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Extracted layout
     - 73.8
     - 76.1
     - 60.4
     - 90.1
     - 71.2
   * - Schematic
     - 80.4
     - 82.3
     - 65.3
     - 99.1
     - 78.1

The extracted row comes from ``signoff run signoff/ota_core.toml`` and the
schematic row from ``signoff sim signoff/ota_core.toml ota --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`` (``build/core_ota_sch``).

Wiring capacitance
------------------

The run's extraction gives 7,113 fF of wiring capacitance in all
(``ota_core.wiring_fF``). The table sums, for each main net, every
capacitor of the run's extracted netlist
(``build/signoff/ota_core/netlists/ota_core.spice``) that touches the net, to
ground and to other nets.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - ``s1p``, ``s1n``
     - 345, 337
   * - ``x1p``, ``x1n``
     - 88, 83
   * - ``outp``, ``outn``
     - 179, 178
   * - ``inp``, ``inn``
     - 112, 119
   * - ``tail``
     - 129
   * - ``ncas``
     - 49
   * - ``zp``, ``zn``
     - 110, 110
   * - ``z2p``, ``z2n``
     - 111, 111
   * - ``wp``, ``wn``
     - 71, 71
   * - ``hold``
     - 25
   * - ``dcm``, ``dref``
     - 581, 292
   * - ``cp``, ``cn``
     - 211, 213
   * - ``pfix``
     - 367
   * - ``pcas``
     - 171
   * - ``ib``
     - 330
   * - ``vcm``
     - 109
   * - ``sensep``, ``sensen``
     - 31, 31
   * - ``lowgain_n``
     - 34

``dcm`` is the largest because it reaches the gates of M8, M9 and the three
units of M11 across the whole middle band. ``z2p`` and ``z2n`` include their
runs to the edges, and ``wp`` and ``wn`` the switches' drains and the
risers to the keepers.

In the channel
--------------

``signoff/tapvane.toml`` gives ``ota_core`` its layout key, so every row of
the channel is simulated on the extracted core. The table compares the
extracted and the schematic core at tt and a gain of 10 (a gain of 5 where
the row says so), from ``signoff sim signoff/tapvane.toml closed_loop dm_loop
cm_loop --corner tt`` (``build/core_final_loops``) and the same with
``--schematic`` (``build/core_sch_tt``). Both use the
schematic netlists of ``bias`` and ``feedback``.

.. list-table:: tt
   :header-rows: 1

   * - Figure
     - Extracted core
     - Schematic core
   * - ``closed_loop bw_mhz``
     - 11.98
     - 13.28
   * - ``closed_loop gain_err_pct``
     - 0.083
     - 0.083
   * - ``dm_loop pm_deg``
     - 63.3
     - 61.5
   * - ``dm_loop ugf_mhz``
     - 6.66
     - 7.23
   * - ``dm_loop pm_deg``, gain of 5
     - 64.1
     - 62.9
   * - ``cm_loop pm_deg``
     - 59.9
     - 61.6
   * - ``cm_loop ugf_mhz``
     - 5.71
     - 6.24

The wiring on ``s1p``, ``s1n`` and the outputs lowers the closed-loop
bandwidth by 10% and the loop crossings by 7 to 9%.
