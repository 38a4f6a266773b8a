Amplifier
=========

The amplifier is a fully differential two-stage Miller OTA (``ota_core``) with
a continuous-time CMFB, closed for a gain of 10 by the ``feedback`` cell and
biased from the ``bias`` mirror bank. The figures in this note come from
schematic simulation unless they name the extracted core. The schematic of
``ota_core`` carries no estimated wire loads, since LVS compares it with the
drawn cell, and the other leaves keep theirs.

OTA
---

Stage 1 is an NMOS pair (M1, M2) in nfet_01v8_lvt with its bulk at ``vss``.
We sized it by gm/ID with the real body effect, since the tail node sits
0.35 V above the bulk and raises the threshold. At 50 uA a side and W/L =
280/4 the pair runs at gm/ID 18.6 with VGS = 0.545 V, which gives gm1 =
0.93 mS. The width was chosen to bring the input noise under 12 nV/rtHz, and
the lvt device keeps the tail above 0.25 V.

The pair's gds is 4.3 uS at L = 4 um and does not fall further with a longer
channel (4.3 uS at L = 8 um in the same sweep), so each input device has a
cascode (M51, M52, nfet_01v8_lvt 100/0.5). Their gate ``ncas`` is the drain
of a diode M53 (W/L = 1/8) at 2.5 uA whose source is the tail, so the
cascode bias follows the input common mode and M1 keeps 0.27 to 0.40 V of
VDS at every corner. M54, a one-finger copy of M46, feeds the diode, and
its current returns through the tail, for which M3 is sized at 102.5 uA (see the
note on the gain of the OTA core). Each load has two parts in parallel:

- a fixed part (M6, M7, 10 uA, L = 12 um) mirrored from the fixed-load diode
  M10;
- a controlled part (M8, M9, 40 uA, L = 1.25 um) mirrored 1:2 from the CMFB
  output-side diode M11, which carries 80 uA, with a cascode (M44, M45).

The cascode's gate ``pcas`` is one cascode VSG below ``rep``, the drain of a
replica of M11 (M46) at 10 uA, and the cascode bias diode M47 is a replica of
M44 at its current density. The source of each cascode therefore follows
``dcm``, so M8 and M9 have the VSD of M11 at every corner and the mirror
ratio does not depend on the stage-1 output voltage. Without the cascode each
controlled load (M8A with M8B) has a gds of 9.6 uS at tt, twice that of the
input device, and sets the stage-1 output resistance (see the note on the
CMFB mirror length).

The fixed-load diode is fed by M5, which has half the width of the ``ib``
diode M4 at the same L. M5 has a cascode (M43) whose gate is at ``vcm``. M43 is an
nfet_01v8_lvt at the current density of the input pair, so M5 sits at the
tail's VDS at every corner and the fixed loads track the tail. Without it the
fixed current followed the supply (see the note on fixed-load supply
tracking).

Stage 2 is a pfet_01v8_lvt common source (M13, M14, 1000/1) with an NMOS sink
(M15, M16, 302/1) on each side, at 350 uA and gm2 = 4.46 mS. The 1 um channel
is there for gain and to hold the stage-2 VSG at 0.37 V or more at ff_hot,
which keeps the stage-1 loads saturated. Stage 2 has no cascode. The Miller
capacitor is a cap_mim_m3_1 of 27 um by 27 um (1.46 pF) in series with one
1 kOhm res_high_po_1p41 unit as Rz, above 1.25/gm2 = 0.28 kOhm.

Every NMOS mirror is referred to M4 (W/L = 80/4, 40 uA). The devices that set the
stage-1 current balance (M3 to M5, M17, M18, M43) use L = 4 um, and the PMOS
fixed loads and their diode use L = 12 um. The sinks use L = 1 um, so their
width was set from the simulated current. The fixed-load width was trimmed
once at tt to centre the output common mode. The kit's models bin W up to
1000 um, so the wider PMOS devices are split into equal parallel parts
(M8A and M8B, M11A to M11C), which LVS merges.

CMFB
----

Pair A compares ``sensep`` with ``vcm`` and pair B compares ``sensen`` with
``vcm``. The output-side drains of both pairs feed the diode M11, whose
current is mirrored at half scale into the controlled loads. The
reference-side drains feed the matched diode M12 to keep the drain voltages of
each pair equal. A rising output common mode raises the load current, so the
stage-1 outputs rise and stage 2 pulls up less.

Each sense device is a stack of eleven nfet_03v3_nvt of W/L = 16.8/0.9
(MSA1 to MSA11 for the pair A sense side, MRA, MSB and MRB for the others),
because the kit bins the native device only up to L = 0.9 um. Each pair has an
80 uA tail (M17, M18). The stack was sized from the pair's linear range,
V_lin = 1.13/(gm/ID) at the conservative end, which must cover the 0.25 V
swing of each output. With the real body effect the stacks run at gm/ID 4.0
at tt and 4.5 at ss_cold, which gives 0.28 V and 0.25 V (table below). The
longer stack costs tail headroom: at the negative peak of the swing the
reference side carries most of the tail current, and the tail node of that
pair falls to 0.24 V at ss_cold (``headroom_op``), and an ``.op`` of the
same circuit (a scratch deck, not kept) left 0.13 V of VDS - VDSAT on M18.

The CMFB's gain against the set-point errors of stage 1 is the controlled
current times (gm/ID)/2 of the sense devices, so the controlled part carries
four fifths of each load. The fixed mirror chain (M5, M10, M6) then moves the
set point far less, and the spread is set by the diode mirror M11 to M8 and
by the tail M3 (see the note on the CM set point over mismatch).

The diodes and controlled loads are pfet_01v8_lvt at W/L = 1600 (M11) and 800
(M8) with L = 1.25 um, which puts them in weak inversion. The top sense device
is saturated only while ``dcm`` is less than the native device's threshold
below its gate, and that threshold is about 0.23 V with body effect at
ss_cold, so ``dcm`` must reach about 1.0 V there at the 1.15 V peak. The ``headroom_op`` bench
forces the outputs to 1.15 V and 0.65 V and reads VDS - VDSAT of the top sense
device from a replica at its node voltages. The short channel keeps the
capacitance of ``dcm`` low enough for the CM margin, and the cascode makes up
the output resistance that the short channel costs (see the note on the CMFB
mirror length). The mirror was shortened from L = 1.5 um to 1.25 um at the
same W/L, with the replica M46 alike, to meet the 60 deg CM margin budget at
tt (see the note on the amplifier budgets).

The sense gates are on their own ports, so the loop benches can break each
loop between the stage-2 drain and the node that carries the sense gate.

Feedback and bias
-----------------

Rin is a 2 by 2 array of the resistor unit and Rf a string of twenty, tapped for the three
gains (see Gain steps), so the gain at the pins is set by a ratio of matched
units. The body terminal of each resistor is the substrate at ``vss``.

The bias cell takes the 10 uA bench reference in a pfet_01v8_lvt diode (W/L =
40/16). It mirrors it 4:1 into ``ib_ota`` (40 uA) and 1:1 into ``ib_ref`` and
``ib_cmp``. Each leaf ends its line in its own NMOS diode, which in the core
is M4 (W/L = 80/4).

Gain steps
----------

The channel has three gains from the input pins, 5, 10 and 20, set by the
pins ``g1 g0`` of ``tapvane``. The ``amplifier`` subcircuit in
``design/tapvane.spice`` holds ``feedback``, ``ota_core``, the pins' buffers
and decode and the amplifier's estimated wire loads, and the channel
instantiates it with the stage-2 drains joined to the outputs. Both pins are
buffered by sky130_fd_sc_hd__buf_2, like the other logic inputs, and each
control comes from one standard cell of the buffered pins.

=========  ====  ==============  ==========================  =============
``g1 g0``  Gain  Tap             ``tap5_n tap10_n tap20_n``  ``lowgain_n``
=========  ====  ==============  ==========================  =============
00         10    after 10 units  1 0 1                       1
01         20    after 20 units  1 1 0                       1
10, 11     5     after 5 units   0 1 1                       0
=========  ====  ==============  ==========================  =============

``tap5_n`` and ``lowgain_n`` are each an inv_1 of ``g1``, ``tap10_n`` is an
or2_1 of ``g1`` and ``g0``, and ``tap20_n`` an or2b_1 (``g1`` or not
``g0``). ``lowgain_n`` switches the second Miller capacitor of ``ota_core``
in at a gain of 5 (see the note on the differential margin at a gain of 5).

While the second capacitors are out, their switched plates ``wp`` and
``wn`` are held by keepers (M55, M56, native) at ``hold``, the drain of a
replica of M13 at its current density (M57 with M58 from ``ib``). ``hold``
sits within 14 mV of the stage-1 outputs at every corner in the extracted
core, so the off switch has no voltage across it and the switch-in moves no
charge (see the note on the floating plates of the 14 dB capacitors).

Feedback network
^^^^^^^^^^^^^^^^

Rin is two parallel branches of two units in series, which has the value
and noise of one unit, with an always-on switch into the summing node. Rf
is a string of twenty units from each output, tapped after 5, 10 and 20
units, and each tap reaches the summing node through its own switch. Every
switch is a pfet_01v8_lvt of L = 0.35 um built from 12 um fingers, with as
many fingers as its path has conductance in units of the 20-unit path:

=========  ==========  =======  =========
Path       Resistance  Fingers  Ron at tt
=========  ==========  =======  =========
Rin        1 unit      20       60 Ohm
Tap at 5   5 units     4        302 Ohm
Tap at 10  10 units    2        605 Ohm
Tap at 20  20 units    1        1.21 kOhm
=========  ==========  =======  =========

Ron is then the same fraction of every path, 5.8 % at tt and 8.1 % at
ss_cold, so the ratio holds over corners to first order. The 12 um finger
keeps the single finger in the kit's widest model bin with the others. A
20-finger switch and a single finger differ by at most 0.55 % in Ron per
finger (ss_cold), which is 0.04 % of the path.

Each switch has one end on a summing node at ``vcm``. We compared the
candidate devices with 1 mV across one finger in a scratch ``.op`` at the
five corners:

- pfet_01v8_lvt with its gate at ``vss`` has VSG = 0.9 V at every supply.
  Its threshold with body effect is 0.51 V at tt and 0.69 V at ss_cold, so
  0.21 V of overdrive remains, and a 12 um finger has 1.21 kOhm at tt,
  1.86 kOhm at ss_cold and 0.99 kOhm at ff_cold.
- nfet_01v8_lvt with its gate at ``vdd`` has only vdd - 0.9 V. A 10/0.15
  finger has 0.31 kOhm at tt but 9.0 kOhm at ss_cold.
- pfet_01v8 with its gate at ``vss`` (10/0.15) has 10 kOhm at tt and
  99 kOhm at ss_cold.

A transmission gate would add an NMOS that is nearly off at ss_cold and
only its capacitance elsewhere, so every switch is a pfet_01v8_lvt. Off, its
gate is at ``vdd`` and VSG stays below -0.5 V at the peak swing of a tap.

The switches cost differential margin through the summing node, both when
wide and when narrow (see the note on the tap switch width). With 12 um
fingers the margin at a gain of 10 is 63.0 deg at tt on the schematic,
against 67.6 deg for the earlier network of ten units without switches but
with the same wire loads, so the 65 deg budget of the amplifier is missed
at tt. Fingers from 1 um to 48 um were tried, and none reached it.

Resistor unit
^^^^^^^^^^^^^

Every resistor of the channel (the four units of Rin, Rf and the 36 units
of ``dac_ref``) is one res_high_po_5p73 unit of L = 17 um, 1.036 kOhm at tt
(1.153 kOhm at ss_cold, 0.868 kOhm at ff_cold). The kit's model varies the head by
0.063/sqrt(W) and the body by 0.0206/sqrt(W L), which gives 0.247 % (1
sigma) for this unit, and 400 separate units at tt gave 0.236 % and
0.230 % with seeds 1 and 2. The area is 97 um2, 4.5 times that of the
earlier 2.85/7.52 unit, which has 0.58 % from the same model (see the note
on the resistor unit's sigma). The single finger of the tap at 20 has a
threshold sigma of 5.3 mV, which moves its Ron by 1.4 % at tt, 0.08 % of its
path. With Rin as a single unit the gain at 20 spread by about 0.27 % (1
sigma) from that unit and its switch. The 2 by 2 array has the same value at
half the sigma, 0.124 %, so the gain's spread falls to about 0.16 %. On the
same 12 seeds at ff_hot (``signoff sim signoff/tapvane.toml gain_steps
--corner ff_hot --samples 12``, extracted core, other blocks schematic) the
gain error at 20 spread from -0.106 to -0.066 dB (sigma 0.012 dB) with one
unit and from -0.093 to -0.068 dB (sigma 0.007 dB) with the array (see the
note on the Rin array).

The larger unit adds capacitance to the string of ``dac_ref``, whose loop
margin is now 63.0 deg at ss_cold (73.3 deg before). The Rin switch and the
longer unit raise the trim step at the source to 0.565 mV at tt, and the
range is 17.37 mV at worst (ss_hot), both from ``trim_range``.

Benches
^^^^^^^

Every bench of the amplifier (``closed_loop``, ``dm_loop``, ``cm_loop``,
``cm_shift``, ``hd3``, ``noise``, ``headroom_op``) includes
``benches/amplifier.inc``. The fragment builds the bias cell, the
``amplifier`` subcircuit with the channel's wire loads, the gain pins from
``.param gain`` through 100 Ohm from the rails, the DAC's 40 fF on each
summing node, the preamp's 0.21 pF on each output and the specification's
1 pF and 10 kOhm. Each deck sets ``.param gain=10``, which ``signoff sim
--at gain=5`` overrides, and stops on a gain that is not 5, 10 or 20.
``closed_loop`` judges the gain at the pins against the same parameter and
prints ``gain_err_db``.

Results at the three gains
^^^^^^^^^^^^^^^^^^^^^^^^^^

The worst figure over the five corners with ``ota_core`` from its
extraction and the other leaves on their schematics, from ``signoff sim
signoff/tapvane.toml closed_loop dm_loop cm_loop --samples 0 -j 2``
(``build/core_final_loops``), the same with ``hd3`` (``build/core_final_hd3``)
and ``gain_steps`` (``build/core_final_gs``). The CM shift was run at
ss_hot only, its worst corner in the last sign-off (``build/core_final_cms``):

=========================  =================  =================  =================
Figure                     Gain of 5          Gain of 10         Gain of 20
=========================  =================  =================  =================
Bandwidth from the source  9.77 MHz, ss_hot   9.42 MHz, ss_hot   4.21 MHz, ss_hot
DM phase margin            61.3 deg, ff_cold  60.5 deg, ff_cold  71.7 deg, ff_cold
CM phase margin            68.8 deg, ff_cold  55.7 deg, ff_cold  55.0 deg, ff_cold
HD3 at 1 Vpp and 1 MHz     -72.1 dBc, ss_hot  -71.1 dBc, ss_hot  -68.5 dBc, ss_hot
CM shift at 1 Vpp, ss_hot  6.34 mV            6.29 mV            6.26 mV
Gain from the pins         -0.014 dB, ff_hot  -0.018 dB, ff_hot  -0.029 dB, ff_hot
=========================  =================  =================  =================

The gain from the pins falls short of its nominal by the loop gain alone,
so the error grows with the noise gain and is largest at ff_hot, where the
OTA's DC gain is lowest. The input cascodes raised A0 there about 2.8 times
at a gain of 20 (see the note on the gain of the OTA core). Against the
core before them, the margins fell by 1 to 3 deg, HD3 improved by 5 to
6 dB, and the CM shift at ss_hot rose from 3.4 to 6.3 mV, mostly in the set
point (see the note on the gain of the OTA core).

Operating point
---------------

The tables come from ``make optable`` (``scripts/op_table.tcl``), an ``.op``
of the closed-loop circuit at tt with zero input on the schematic netlists,
plain ngspice with the kit's ``sky130.lib.spice``. Every size in them is read
from the ``ota_core`` netlist. VGS and VDS are magnitudes, and a split device
shows the current of all its parts.

.. include:: amplifier_op.rst

Results
-------

The figures of every row at the five corners are in the table Results at the corners,
written from the sign-off run with ``ota_core`` simulated from its
extraction and the other leaves on their schematics. The 100-seed record is
the table Mismatch over 100 seeds, and the crossings are in the table
Crossings of the corner ranges. The
extraction lowers the closed-loop bandwidth by about 10 % against the
schematic (12.00 against 13.27 MHz at tt, 9.40 against 10.33 MHz at ss_hot,
at a gain of 10 with the tapped feedback),
and the wiring capacitance of the main nets is given in the note OTA core
layout.

Crossings
---------

``make crossings`` runs the block benches once at six crossings that
``benches/crossings.toml`` adds to the corners of sign-off:

==================  =======  ========  =======  ==========
Crossing            Process  Supply    Temp     Passives
==================  =======  ========  =======  ==========
``slow_cold``       ss       1.62 V    -20 C    typical
``fast_hot_low``    ff       1.62 V    85 C     low
``ss_rclow_cold``   ss       1.62 V    -20 C    low
``ss_rclow_hot``    ss       1.62 V    85 C     low
``ff_rchigh_cold``  ff       1.98 V    -20 C    high
``ff_rchigh_hot``   ff       1.98 V    85 C     high
==================  =======  ========  =======  ==========

Every block worked at every crossing, and the channel ended at code 41 with
at most 0.19 mV left. Two rows that the specification holds at typical only
were missed there: the supply current reached 1.217 mA at ``ff_rchigh_hot``
against 1.2 mA, and the gain error (a stretch row) reached 0.622 % at
``fast_hot_low`` and 0.559 % at ``ff_rchigh_hot``. Both rows are held at typical, where they are met, so
the crossing figures are recorded here and judged by no limit. The
comparator's rows are over mismatch only, so its crossings are covered by
the channel runs. The table is Crossings of the corner ranges.

Budgets out of reach
--------------------

Four budgets of the architecture are missed while their rows are met. The
note on the amplifier budgets records at least three attempts on each of the
first three, and the note on the CM margin at tt those on the fourth.

- The whole-channel supply at tt is 1.093 mA with the input cascodes and
  the plate keepers (``signoff sim signoff/tapvane.toml supply --corner
  tt``, extracted core), inside the 1.2 mA limit of the specification but
  above the 0.84 mA budget. The 0.5 % gain-error row holds
  stage 2 at about 290 uA a side or more, and the CMFB tails run at 80 uA
  each for the set-point spread.
- The set point spreads by 2.90 mV (1 sigma) over the 12 seeds on the
  schematic, above the 2 mV budget. The CMFB gain is set by the sense pairs'
  gm/ID and the controlled current, and more mirror area costs CM margin.
  The largest shift over 100 seeds on the extracted core is 11.9 mV against
  the 15 mV limit (the table Mismatch over 100 seeds), up from 8.18 mV with
  the longer mirror.
- At the negative output peak the CMFB tail node falls to 0.24 V at ss_cold,
  below the 0.25 V budget, because the stack's overdrive for the linear range
  comes out of it. M18 keeps 0.13 V of VDS - VDSAT at ss_cold in the scratch
  .op above.

- The CM margin at tt is 59.9 deg on the extracted core, 0.1 deg under its
  60 deg budget. It met the budget once the CMFB mirror was shortened to
  L = 1.25 um (62.8 deg at tt on the extracted core). On the schematic the
  load cascodes at L = 1 um then took 1.8 deg and the input cascodes
  0.4 deg, and the extraction takes 1.7 deg (see the note on the CM margin
  at tt).
