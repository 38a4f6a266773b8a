Trim reference, trim DAC and comparator
=======================================

The offset trim is built from four leaf cells. ``dac_ref`` forces ``vcm``
across a string of Rin units and mirrors that current down to the unit current
Iu. ``trim_dac`` copies Iu into 63 unit sources and a half unit and steers them
to the summing nodes. ``comp_preamp`` and ``comp_latch`` sense the sign of the
output for the search. Every figure below comes from the schematic (transistor)
simulation at tt with estimated wire loads.

Reference (dac_ref)
-------------------

A small 5T error amplifier compares the top of the string (``rtop``) with
``vcm`` and drives ``drive``. The channel joins ``drive`` to ``gate``, the gate
of the pass device M7, which feeds the string. The string is 36 res_high_po_5p73
units of L = 17 um, the same unit as Rin, so the string current is
0.9 V / (36 Rin), about 24 uA, and Iu Rin holds at every corner. M8 copies 1/7
of the pass current into fourteen NMOS diodes (M9_1 to M9_14), and M10_1 to
M10_8, eight more copies of those, pull Iu each out of the eight bias units in
``trim_dac`` through ``iu``.

==========  ==============================  ========================================================================
Device      Size (um)                       Reason
==========  ==============================  ========================================================================
M1, M2      nfet_01v8 W 4 L 1               pair at 1.25 uA a side
M3, M4      pfet_01v8_lvt W 2 L 2           lvt, because a pfet_01v8 diode leaves the pair no headroom at ss_cold
M5          nfet_01v8 W 2 L 2               quarter of ``ib``, low gm for a slow loop
M6          nfet_01v8 W 8 L 2               ends the 10 uA of ``ib``
C1          cap_mim_m3_1 30 x 30            dominant pole on ``drive``, to vdd
M7          pfet_01v8_lvt W 28 L 4 nf 14    string current, 2 um fingers as in M8
M8          pfet_01v8_lvt W 4 L 4 nf 2      1/7 of M7
M9_1..14    nfet_01v8 W 1 L 20 each         separate copies of M10
M10_1..8    nfet_01v8 W 1 L 20 each         Iu each, one for every bias unit of the DAC
R1..R36     res_high_po_5p73 L 17           Rin units
==========  ==============================  ========================================================================

The mirror ratio is set by equal devices only. We first sized it by width
(one wide NMOS diode against M10), and Iu moved by several percent between
corners. The note on the reference mirror has the numbers.

Trim DAC (trim_dac)
-------------------

The bias diode is eight units in parallel (MD_1 to MD_8), each the same
pfet_01v8_lvt device as a unit (W 1, L 20), so each unit copies Iu 1:1. A
10 x 10 um MIM capacitor holds the unit gates to vdd against switching kicks. Bit k has 2^k unit instances, each its own device so
that each draws its own mismatch. The half unit is two units in series with one
gate, which acts as one device of twice the length and tracks the unit over the
corners. Each group has a pair of pfet_01v8_lvt switches (W 1, L 0.35). The
switches work in triode with the gate at 0 V and the source near 0.9 V, which
leaves the units about 0.8 V of VSD at tt. The complements of the control
inputs come from seven small inverters inside the cell (pfet W 1, nfet W 0.5,
L 0.15).

============  =======================  =======================
Input         High                     Low
============  =======================  =======================
``d0..d5``    2^k units to ``iop``     2^k units to ``ion``
``half``      half unit to ``ion``     half unit to ``iop``
============  =======================  =======================

``iop`` goes to ``sump`` and raises ``outn``. The search keeps a bit while the
trim is too small, so it ends one level below the target. The half unit is on
(``half`` high, current at ``ion``) during the search and off (``half`` low,
current at ``iop``) at ``done``. Moving it to ``iop`` raises the trim by half a
step, which centres the residual within half a step.

The cell script ``scripts/trim_dac.tcl`` writes ``design/trim_dac.sch`` and is
run from the project root with ``tclsh scripts/trim_dac.tcl``.

DNL bench
~~~~~~~~~

The ``dac_dnl`` bench joins ``bias``, ``dac_ref`` and ``trim_dac`` as the
channel does, holds both summing nodes at 0.9 V and takes ``iop - ion`` from an
operating point at every code, with ``half`` low and then high. Code 63 and
code 0 are run first, and the LSB of each half state is their difference over
63. The deck prints the worst step error (``dnl_lsb``) and the worst distance
from the end-point line (``inl_lsb``) over both states, the LSB with ``half``
low (``lsb_na``) and the mean half step (``half_lsb``). It stops with an error
when an operating point leaves no result or when code 63 does not push more
current into ``iop`` than code 0, so a swapped output pair fails.

The limit of 0.3 LSB is the DNL share of the offset budget after trim, 0.15 mV
of a 0.5 mV step (Tapvane architecture, Budgets). ``tests/dac_dnl.test`` runs the deck on the ideal stand-in
DAC of ``tests/cases/dac_dnl_ideal.spice`` with planted errors of known size at
one or two codes, in either half state, and with a missing, dead, swapped or
unparsable DAC.

==========================  =====================  ===========================
Figure                      Value                  Run
==========================  =====================  ===========================
DNL, no mismatch            0.017 LSB at tt,       tt, ss_cold and ff_hot
                            0.031 LSB at ss_cold
INL, no mismatch            0.009 LSB at tt,       tt, ss_cold and ff_hot
                            0.016 LSB at ss_cold
DNL, 12 seeds at tt         0.017 to 0.109 LSB     worst at seed 5
INL, 12 seeds at tt         0.015 to 0.067 LSB
DNL, 100 seeds at tt        0.017 to 0.139 LSB     mean 0.068, sigma 0.027,
                                                   none above 0.3
LSB (``half`` low)          511.8 nA at tt         452.9 nA at ss_cold,
                                                   585.6 nA at ff_hot
Half step                   0.485 LSB at tt        0.481 to 0.489 LSB over
                                                   the corners
==========================  =====================  ===========================

These figures are from the schematic, by ``signoff sim signoff/tapvane.toml
dac_dnl iu_settling`` with ``--samples 0`` and 12, and by ``signoff sim
signoff/tapvane.toml dac_dnl --corner tt --samples 100 -j 2``.

The units are W 1, L 20, which holds every one of the 100 seeds below
0.3 LSB. Their gates would leave ``iu`` settling long after the search if Iu
alone pulled it down after the supply ramp, as the note on the trim DAC's
DNL and the start-up describes. The bias diode is therefore eight units
(MD_1 to MD_8) fed by eight copies of M10, so 8 Iu pulls ``iu`` down and it
settles by 5.3 us to 7.1 us over the corners. The ``iu_settling`` bench
runs ``bias``, ``dac_ref`` and ``trim_dac`` from the supply ramp and prints
the trim error, referred to the mixer, that the unit current still carries
at each of the six decisions. The row ``iu_decision_error`` holds the worst
to a tenth of half a step (0.027 mV), and it is 1.3 uV at ss_hot. At tt and
ff_hot the bench reads 0.16 uV at both, because the current error it sees
there is at the solver's resolution, so those two figures are a floor
rather than a measurement.

Comparator (comp_preamp, comp_latch)
------------------------------------

The preamplifier is a 5T OTA. ``out`` rises when ``inp`` is above ``inn``, and
``outm`` is the mirror diode. Its 10 uA tail is a 1:1 copy of the ``ib``
diode. With ``en`` low, M6 opens the tail and M8 opens the foot of the ``ib``
diode, so the cell draws no current and ``ib`` rises to vdd.

==========  ==========================  ==================================================================
Device      Size (um)                   Reason
==========  ==========================  ==================================================================
M1, M2      nfet_01v8 W 20 L 4          pair, regular Vt because it matches 1.6 times better than lvt
M3, M4      pfet_01v8_lvt W 40 L 8      mirror, 320 um2 because lvt PMOS matching is 3.2 times worse
                                        than the pair's, W/L 5 holds ``outm`` at 0.80 V at ss_cold
M5, M7      nfet_01v8 W 8 L 2           tail and ``ib`` diode, 1:1
M6, M8      nfet_01v8 W 4 L 0.15        enable switches
==========  ==========================  ==================================================================

The pair runs at VGS 0.70 V at ss_cold, which leaves the tail at 0.20 V
against a VDSAT of 0.11 V for M5 (operating-point deck at ss_cold, schematic).
The gain from the inputs to ``out`` against ``outm`` is 242 at tt and at
least 225 at the other corners. From the kit's mismatch coefficients (3.36 mV um for nfet_01v8,
10.9 mV um for pfet_01v8_lvt) and a mirror gm of 0.49 of the pair's, the
pair gives 0.53 mV and the mirror 0.42 mV of offset sigma at the inputs,
0.68 mV together.

The latch is a StrongARM stage clocked by the inverse of ``clk``, so it resets
while ``clk`` is high and decides on the falling edge. A NAND set-reset latch
holds ``q`` at full logic levels through the following reset phase, which lets
the logic read it on the rising edge. It compares ``out`` with ``outm``, so the
systematic offset of the 5T stage does not reach the decision. The input pair
is at minimum size (W 1, L 0.15) because its charge kicks the high-impedance
``out`` node, while ``outm`` carries the mirror gates and barely moves. MD1 and
MD2 are copies of the input pair with drain and source on ``clkb``. They turn
off as the tail turns on and give back the charge that the input pair draws
from its gates. A narrower input pair (W 0.42) also cuts the kick, but its own
mismatch raised the offset sigma of the 12 seeds from 0.58 to 0.86 mV in a
trial on an earlier sizing, so it was not kept.

Each preamplifier input loads an amplifier output. A stand-alone ac deck at tt
(``ngspice -b`` on the schematic netlists, not kept in the project) with the
bias cell and the latch attached and ``clk`` high gives:

===============================  ============  ============
Drive                            1 MHz         100 MHz
===============================  ============  ============
``inp`` alone, ``inn`` at ac 0   0.21 pF       0.27 pF
``inp`` alone, ``en`` low        0.13 pF
``inn`` alone, ``inp`` at ac 0   1.02 pF       0.27 pF
Both in antiphase, ``inp``       0.29 pF       0.41 pF
Both in antiphase, ``inn``       1.91 pF       0.39 pF
===============================  ============  ============

The first row is the figure that the amplifier benches place on each output
(Cprep, Cpren). Note that ``inn`` carries the Miller capacitance of M2 at
1 MHz, where the preamplifier still has most of its gain. The same deck gave
0.17 pF for the first row and 1.99 pF for the last with the earlier lvt pair
of the same size. The closed-loop bandwidth and both loop margins move by at
most 0.15 MHz and 0.5 deg between 170 fF and 410 fF on each output (``signoff
sim`` of ``closed_loop``, ``dm_loop`` and ``cm_loop`` at the five corners, on
copies of those benches with the capacitance changed, schematic).

Note that ``ib`` has no path to ground while ``en`` is low. A bench that
feeds ``ib`` from an ideal current source and drops ``en`` will drive ``ib`` to
tens of volts, so such benches must feed ``ib`` from the bias cell.

Results
-------

The reference figures come from the sign-off run of the whole configuration
with the gain steps (the reference on its schematic). The 0.25 % resistor
unit of the gain steps, res_high_po_5p73 of L 17 um, moved the reference's
margin at tt from 75.2 to 67.3 deg. The comparator figures come
from ``signoff sim signoff/tapvane.toml comparator --corner tt --samples 12
-j 2`` on the schematic, from the same command with ``--samples 100``
(15 min 38 s of wall time on two cores), and from it with ``--samples 0`` at
each corner.

=========================  ====================  ================================
Figure                     Value                 Bench
=========================  ====================  ================================
Reference phase margin     67.3 deg at tt,       ``dac_ref`` (row at least 45)
                           63.0 deg at ss_cold
Reference crossover        5.98 MHz              ``dac_ref`` at tt
Iu                         247.1 nA              ``dac_ref``, mean over 63.5 units
Step 2 Iu (Rin + 50 Ohm)   0.566 mV              ``dac_ref``, Rin one unit's value and its switch
Comparator offset          -1.12 to +1.58 mV     ``comparator``, 12 seeds
Offset mean, sigma         +0.20 mV, 0.70 mV     ``comparator``, 12 seeds
Mean -/+ 3 sigma           -1.91 to +2.31 mV     ``comparator``, 12 seeds
Comparator offset          -1.42 to +1.68 mV     ``comparator``, 100 seeds
Offset mean, sigma         +0.13 mV, 0.68 mV     ``comparator``, 100 seeds
Mean -/+ 3 sigma           -1.90 to +2.16 mV     ``comparator``, 100 seeds
Offset, no mismatch        -0.02 to +0.08 mV     ``comparator``, five corners
Decision delay, 5 mV       0.36 to 0.42 ns       ``comparator``, 12 seeds, falling
                                                 ``clk`` to ``q`` at mid-supply
Decision delay, corners    0.23 to 4.3 ns        ``comparator``, worst at ss_cold
=========================  ====================  ================================

The comparator bench reads the offset on a 0.1 mV grid. A copy of it with a
ramp ten times slower gave +0.24 mV at tt without mismatch for the earlier
comparator, and 0.00 mV for this one.

The trim DAC was also checked on its own in a stand-alone deck, with ``dac_ref``
attached and both outputs held at 0.9 V. The unit is 257.1 nA and the half unit
124.2 nA (0.483 of a unit, because the series pair is not exactly a device of
twice the length). The net current into ``iop`` less that into ``ion`` is:

======  ==============  ==============
Code    ``half`` low    ``half`` high
======  ==============  ==============
0       -16.07 uA       -16.31 uA
31      -0.128 uA       -0.377 uA
32      +0.377 uA       +0.128 uA
63      +16.31 uA       +16.07 uA
======  ==============  ==============

Stand-alone operating-point decks at the other four corners, with the
earlier resistor unit, gave Iu Rin from 0.253 mV (ss_cold) to 0.260 mV
(ff_hot), against 0.257 mV at tt. The ``trim_range`` bench of the sign-off run
gives the range at the input from 16.50 mV (ss_cold) to 17.19 mV (ff_cold).
