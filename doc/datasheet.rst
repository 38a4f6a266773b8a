Tapvane channel datasheet
=========================

Tapvane is one channel of the fully differential baseband amplifier that
follows the mixer in the I and Q paths of a direct-conversion receiver on
SKY130. A two-stage Miller OTA (``ota_core``) with a continuous-time two-pair
CMFB is closed by res_high_po resistors, Rin a 2 by 2 array of the unit and a string of Rf units
with switched taps, for gains of 5, 10 and 20 (14, 20 and 26 dB) and at least
3 MHz of bandwidth. A 6-bit current DAC injects a
trim current into the summing nodes. At start-up a successive-approximation
search (``trim_sar``) sets its code from a StrongARM comparator at the
output, so the mixer's DC offset is cancelled before it reaches the channel
filter that follows.

Block diagram
-------------

::

    inp -Rs-[Rin]-+ sumn -> ota inp     ota outp -+- sensep, Rf to sump, load, preamp inp
    inn -Rs-[Rin]-+ sump -> ota inn     ota outn -+- sensen, Rf to sumn, load, preamp inn
                  |                                |
    dac_ref -iu-> trim_dac: iop -> sump, ion -> sumn    comp_preamp -> comp_latch -> q
                     ^ code[5:0], half                               (falls)       |
                     +------------------------- trim_sar (rises) <-----------------+
    iref -> bias -> ib_ota, ib_ref, ib_cmp

Rs is the 50 Ohm of the mixer on each side. The latch decides on the falling
edge of ``clk`` and the search registers each decision on the next rising
edge.

Pins
----

The analog channel is the subcircuit ``tapvane`` in ``design/tapvane.spice``.
The trim logic sits beside it and drives its digital inputs.

=========== ========= ==============================================================
Pin         Direction Function
=========== ========= ==============================================================
vdd         supply    1.8 V supply
vss         supply    ground
inp, inn    in        differential input from the mixer, each through Rin to a summing node
outp, outn  out       differential output at a gain of 5, 10 or 20, common mode held at ``vcm``
vcm         in        0.9 V reference for the CMFB and for the trim reference
iref        in        10 uA bias reference, drawn out of the pin from a PMOS diode to ``vdd``
clk         in        1 MHz clock, buffered to the latch, which decides on its falling edge
d0 to d5    in        trim code, ``d5`` the top bit, high steers 2^k units to ``sump``
half        in        half unit, high steers it to ``sumn`` and low to ``sump``
en          in        preamplifier enable, low cuts the preamplifier tail
g0, g1      in        gain select from the trim logic's register, buffered to the decode
q           out       comparator decision, high when ``outp`` is above ``outn``
=========== ========= ==============================================================

The trim logic's ports join the channel as follows.

=================== =========================================
``trim_sar`` port   Channel pin or source
=================== =========================================
clk                 the same 1 MHz clock as ``clk``
rst_n               system reset, active low
cmp                 ``q``
code[5:0]           ``d5`` to ``d0``
half                ``half``
cmp_en              ``en``
g[1:0]              from the system, gain select pins
gain[1:0]           ``g1`` and ``g0``
done                to the system, search finished
=================== =========================================

Operating conditions
--------------------

================================ ======================================
Condition                        Value
================================ ======================================
Supply                           1.62 to 1.98 V, 1.8 V typical
Temperature                      -20 to 85 C, 27 C typical
Common-mode reference ``vcm``    0.9 V
Bias reference ``iref``          10 uA
Clock                            1 MHz, 50 % duty
Source                           50 Ohm per side, split evenly about ``vcm``
Load                             1 pF and 10 kOhm per side, to ``vcm``
Pair's supply source             1 Ohm in series, no decoupling
Pair's ``vcm`` source            1 kOhm in series, no decoupling
Pair's ``iref`` source           10 uA with 1 MOhm in parallel
================================ ======================================

The last three rows are the shared sources of the I/Q pair, against which
its crosstalk is held (I at 1 Vpp and 1 MHz at 26 dB, Q's input at rest,
the clock running).

Sign-off uses the five corners below, with the passives moving with the
transistors.

========= ======= ======= ====== =========
Corner    Process Supply  Temp   Passives
========= ======= ======= ====== =========
tt        tt      1.8 V   27 C   typical
ss_cold   ss      1.62 V  -20 C  high
ss_hot    ss      1.62 V  85 C   high
ff_cold   ff      1.98 V  -20 C  low
ff_hot    ff      1.98 V  85 C   low
========= ======= ======= ====== =========

Electrical characteristics
--------------------------

The tables are written by ``scripts/datasheet_tables.tcl`` from the
sign-off run named in them. In that run ``ota_core`` is simulated from its
extracted layout with capacitance only (the run's extraction script sets
``extract no resistance``), and every other leaf from its schematic netlist
with estimated wire loads. Note that signoff labels every value of the run
"schematic", so the Source column gives the real source of each row. The
mismatch rows use 12 fixed seeds at tt.

.. include:: datasheet_tables.rst

Calibration
-----------

The supply, ``vcm`` and ``iref`` come up with ``rst_n`` held low. During
reset the code is mid-scale (100000) with the half unit on, and the
preamplifier is off. We count rising edges of ``clk`` from reset release,
edge 1 being the first rising edge at which ``rst_n`` is already high.

=========== ============================================================
Edge        Action
=========== ============================================================
1 and 2     the release passes the two-flop synchroniser
3           ``en`` rises and the preamplifier starts
4 to 9      mid-code is held while the preamplifier settles
10          bit 5 is decided and bit 4 set
11 to 14    bits 4 to 1 are decided, each with the next bit set
15          bit 0 is decided, the half unit is turned off, ``en`` falls
            and ``done`` rises
=========== ============================================================

Each trial is set on one rising edge and decided on the next, with the
latch firing on the falling edge between them, so the analog path has half
a period (500 ns) to settle after every code change. A decision of 1 keeps
the bit. After edge 15 the code is held until the next reset. An offset
beyond the trim range ends at code 0 or 63, with ``done`` on edge 15 as
usual. The Trim logic note gives the details in its sections Sequence and
Reset release.

``done`` rises on edge 15, 14 periods after edge 1, which is 14 to 15
periods after reset release. A release close to edge 1 can leave the first
synchroniser flop metastable, and the sequence then starts one period
later. In the channel bench the clock rises at 0.5 us plus whole microseconds and reset
is released at 3.0 us, which puts edge 1 at 3.5 us and edge 15 at 17.5 us.
The ``channel`` run of ``make plots`` at tt gives ``done`` at 17.504 us and
code 40 for +5.1 mV planted, with 5.104 mV before trim and 0.165 mV after.

.. figure:: calibration.png

   Start-up and calibration of the whole channel at tt with +5.1 mV planted
   at the input, then a 250 kHz tone of 10 mV differential amplitude from
   20 us (``channel`` in the ``build/plots/tt`` run, extracted core, other
   blocks schematic).

Gain steps
----------

The gain from the input pins is set by ``g1 g0`` at the trim logic.

=====  ====  ======  ============================================
g1 g0  Gain  dB      Feedback
=====  ====  ======  ============================================
00     10    20      tap at 10 Rf units
01     20    26      tap at 20 Rf units
10     5     14      tap at 5 Rf units, second Miller capacitor in
11     5     14      as 10
=====  ====  ======  ============================================

Rin is a 2 by 2 series-parallel array of the resistor unit, with the value
and noise of one unit at half its mismatch, and Rf a string of 20 units.
Each tap reaches the summing node through its own PMOS switch, with widths
in proportion to the path's conductance. The trim step 2 Iu (Rin + Rs)
therefore does not move with the gain. The input noise does, because the
feedback string's noise referred to the input and the OTA's noise gain
change with the tap (``noise`` row below).

The logic passes the pins through in reset and holds a gain of 10 from the
reset release until ``done``, whatever the pins, because at 14 dB the
comparator's offset referred to the source would double and the offset
budget would no longer close. After ``done`` the gain follows the pins on the
next rising edge of ``clk``. A change during the search therefore waits for
``done``, and the code found at 10 is kept at the others.

The rows at the other gains are the project's own. All figures below are
from ``signoff run signoff/tapvane.toml``, extracted core and other blocks
schematic, at the five corners unless a row names the seeds.

==============================================  ===========  =============  =============  ===========
Row                                             Limit        Gain of 5      Gain of 10     Gain of 20
==============================================  ===========  =============  =============  ===========
Closed-loop bandwidth from the source, worst    >= 3 MHz     9.77 (ss_hot)  9.42 (ss_hot)  4.21 (ss_hot)
DM phase margin, worst                          >= 55 deg    61.3 (ff_cold) 60.5 (ff_cold) 71.7 (ff_cold)
CM phase margin, worst                          >= 45 deg    68.8 (ff_cold) 55.7 (ff_cold) 55.0 (ff_cold)
HD3 at 1 Vpp and 1 MHz, worst                   <= -50 dBc   -72.1          -71.1          -68.5
CM shift at 1 Vpp, worst                        <= 15 mV     6.34           6.29           6.26
Gain from the pins against nominal, worst       +/-0.1 dB    -0.014         -0.018         -0.029
Gain from the pins, 12 seeds, worst             +/-0.1 dB    -0.019         -0.021         -0.023
Offset after trim, code found at 10, 12 seeds   <= 1 mV      0.367                         0.341
Offset after a whole calibration, worst         <= 1 mV      0.249          0.250          0.251
==============================================  ===========  =============  =============  ===========

The step from 5 to 10 is 6.013 to 6.030 dB and from 10 to 20 is 6.008 to
6.027 dB over 12 seeds at tt (``gain_steps``, limit 5.97 to 6.07 dB). After
a gain change the output, common mode included, is within 1 % of its final
value within 0.160 us at worst (ss_hot, ``gain_change``, limit 1 us). The
bench times the first switch-in of the 14 dB capacitors from 10 to 5 with
their switched plates preset to ``vss``, then changes from 5 to 20, 20 to
10, 10 to 20 and 20 to 5. While a capacitor is out, a keeper holds its
switched plate at a replica of stage 1's output level, so the first
switch-in after start-up is no slower than a later one.

.. figure:: closed_loop_gains.png

   Closed-loop gain from the mixer source at tt at the three gains
   (``closed_loop`` in the ``build/plots/gains`` run of ``make plots``,
   extracted core, other blocks schematic).

Trim range and step
-------------------

The DAC has 63 unit current sources and a half unit, all copies of Iu, which
``dac_ref`` sets by forcing ``vcm`` across 36 Rin units. One code step moves
two units from one summing node to the other, so the step at the input is
2 Iu (Rin + Rs) and it tracks Rin over the corners. The specification asks
for a 0.5 mV step and a range of +/-15.75 mV at the input. The ``dac_ref``
bench of the sign-off run gives a step of 0.566 mV at tt with Rin taken as
one unit with its switch, 1.096 kOhm (schematic), so the range is wider than
asked at every corner. The range is the ``trim_range`` row above, measured on
the whole channel at its end codes.

Area
----

Only ``ota_core`` is drawn so far. Its own run, ``signoff run
signoff/ota_core.toml``, ends SIGNOFF PASS with an area of 55,163 um2. The
other leaves have no layout yet, so the area of the channel is not known.

.. image:: ota_core_layout.png

Plots
-----

``make plots`` runs the benches below with no mismatch and draws each PNG
with a gnuplot script in ``scripts/plots`` from the data file that its bench
writes into its own run folder.

::

    signoff sim signoff/tapvane.toml closed_loop --samples 0 -j 2 --out build/plots/corners
    signoff sim signoff/tapvane.toml dm_loop cm_loop hd3 channel --corner tt --samples 0 -j 2 --out build/plots/tt
    signoff sim signoff/tapvane.toml cm_shift --corner tt --at gain=10 --at plot_sweep=1 --samples 0 -j 1 --out build/plots/sweep
    signoff sim signoff/tapvane.toml closed_loop --corner tt --at gain=5,10,20 --samples 0 -j 2 --out build/plots/gains

Every figure comes from the extracted core with the other blocks on their
schematics.

.. figure:: closed_loop.png

   Closed-loop gain from the mixer source at the five corners (``closed_loop``
   in the ``build/plots/corners`` run). At tt the gain is 9.52 from the source
   and 9.96 at the pins.

.. figure:: loop_gain.png

   Differential and common-mode loop gains at tt by double injection
   (``dm_loop`` and ``cm_loop`` in the ``build/plots/tt`` run). The loop
   phase is 0 deg at low frequency, so the margin is the distance of the
   phase from -180 deg where the gain crosses 0 dB.

.. figure:: hd3_spectrum.png

   Output harmonics at 1 Vpp differential and 1 MHz, tt, from ``fourier``
   over the last whole period (``hd3`` in the ``build/plots/tt`` run). The
   even harmonics cancel in the matched halves, so their levels are
   numerical.

.. figure:: cm_shift.png

   Output common mode against the differential output at tt, from a DC sweep
   of the source in 1 mV steps (``cm_shift`` in the ``build/plots/sweep``
   run). The bench sweeps only when ``plot_sweep`` is set, and its figures
   come from operating points at the crossings. The dashed lines mark the
   1 Vpp points where the row is judged.

Real-number model
-----------------

``design/tapvane_rnm.sv`` models the channel for a chip simulation in
Icarus, with ``real`` analog pins and the channel's digital pins, and the
real ``trim_sar`` drives it. It closes a two-pole OTA with a zero around
Rin, Rs and Rf, and carries the trim DAC's unit and half unit, the
comparator's trip point and the latch on the falling edge, the input-referred
offset, the output common mode and its shift, the output stage's compression
and swing, and the supply current. The command bench ``model`` fits every
parameter at each corner from block simulations on the extracted core and
schematic leaves, measures the model's closed-loop bandwidth in Icarus and
runs the transistors' ``closed_loop`` deck beside it. The Real-number model
note gives the equations, the parameters and the fit. The model rows in the
tables above (``model_cl_bw`` and ``model_bw``) come from that bench, and
``logic_bench`` from the self-checking testbench in which ``trim_sar``
calibrates the model.
The model holds the gain of 10 only, and its testbench keeps the gain pins
at 00. The gains of 5 and 20 are not in it yet.

Records too long for sign-off use the model at each corner's fit: the trim
transfer over every code, the calibration over planted offsets beyond the
range, and a long output spectrum. ``make records`` runs them, and the
table Model records holds the results.

.. figure:: trim_transfer.png

   Input-referred offset that each code cancels at tt, with the half unit
   off, from the model's fit at tt (``make records``).

Model
-----

``tapvane_rnm`` in ``design/tapvane_rnm.sv`` stands for one channel in a
chip simulation in Icarus (``iverilog -g2012``). Its analog pins are
``real`` voltages and currents, its digital pins are those of the channel,
and ``trim_sar`` drives it as it drives the transistors. The model has no
gain input yet, so it is the channel at a gain of 10, and the ``g`` pins of
``trim_sar`` are tied to 00 beside it.

=========== ========= ====== ================================================ ====================================================
Port        Type      Unit   Meaning                                          Sign
=========== ========= ====== ================================================ ====================================================
inp, inn    real in   V      mixer output, open-circuit voltage behind        ``inp`` above ``inn`` raises ``outp - outn``
                             ``R_SOURCE`` on each side
vcm         real in   V      common-mode reference, 0.9 V                     the output common mode follows it
outp, outn  real out  V      output, ``vcm`` plus and minus half the
                             differential output
idd         real out  A      supply current of the channel                    positive, drawn from ``vdd``
clk         in               1 MHz clock, the latch decides on its falling
                             edge
code[5:0]   in               trim code, from ``trim_sar``                     a higher code lowers ``outp - outn``
half        in               half unit, from ``trim_sar``                     high raises ``outp - outn`` by ``R_F IHALF``
en          in               preamplifier enable, from ``cmp_en``             ``q`` holds while it is low
q           out              latch decision, to ``cmp``                       high when ``outp - outn`` was above ``VTRIP``
=========== ========= ====== ================================================ ====================================================

At DC the differential output is

    outp - outn = G (inp - inn + VOS) + R_F (IU (63 - 2 code) + IHALF (half ? 1 : -1))

where G is R_F/(R_IN + R_SOURCE) less the loop's gain error, 9.48 at tt
from the source. The offset that a code cancels at the source is the second
term divided by G with its sign reversed, so a higher code cancels a more
positive offset. One code step is 2 IU (R_IN + R_SOURCE) at the source. With
the half unit off, as the search leaves it, code 0 cancels
-(63 IU - IHALF)(R_IN + R_SOURCE) and code 63 cancels
+(63 IU + IHALF)(R_IN + R_SOURCE).

==================== ===== ======================================================= =======================================
Parameter            Unit  Meaning                                                 Sign
==================== ===== ======================================================= =======================================
STEP_NS              ns    integration step, 0.1 by default                        positive
R_IN                 Ohm   input resistor, each side                               positive
R_F                  Ohm   feedback resistor, each side                            positive
R_SOURCE             Ohm   mixer output resistance, each side, 50 by default       positive
A0                         forward gain at DC from the summing nodes' Thevenin     positive
                           voltage
FU_HZ                Hz    forward gain-bandwidth, A0 times the first pole         positive
FP2_HZ               Hz    second pole of the forward path                         positive
FZ_HZ                Hz    zero of the forward path                                negative for a right half-plane zero
VOD_MAX              V     differential output swing limit                         positive, applied both ways
K3                   1/V2  compression of the output stage, y - K3 y^3             positive compresses
VOS                  V     offset at the source, added to ``inp - inn``            positive raises ``outp - outn``
VOCM_SETPOINT        V     output common mode less ``vcm`` at zero output          negative below ``vcm``
VOCM_SHIFT           V     rise of the output common mode at 1 Vpp differential    positive raises it
IU                   A     one unit of the trim DAC                                positive
IHALF                A     the half unit                                           positive
VTRIP                V     differential output at which ``q`` flips                positive needs a higher output
T_LATCH_NS           ns    latch delay after the falling edge                      positive
IDD_BANK             A     bias bank reference branch                              positive
IDD_AMPLIFIER        A     OTA and its bias branch                                 positive
IDD_TRIM             A     trim reference and DAC                                  positive
IDD_PREAMP           A     preamplifier while ``en`` is high                       positive
==================== ===== ======================================================= =======================================

The defaults are the fit at tt. A ``STEP_NS`` of 0.1 ns held the bandwidth
within 0.2 % of a 0.05 ns step, and the logic's bench and the model records
run calibrations and DC work at 1 ns.

Corners
~~~~~~~

Each corner's fit is a file in ``model/`` that defines one macro of named
parameters. It sets every fitted parameter and leaves ``STEP_NS``,
``R_SOURCE`` and ``T_LATCH_NS`` to the instance, for example

::

    `include "tapvane_rnm_ss_hot.svh"

    tapvane_rnm #(`TAPVANE_RNM_SS_HOT, .STEP_NS(1.0)) channel_i (
        .inp(inp_i), .inn(inn_i), .vcm, .outp(outp_i), .outn(outn_i), .idd(idd_i),
        .clk, .code(code_i), .half(half_i), .en(en_i), .q(q_i));

compiled with ``-I model``. Every file has an include guard, so one
testbench can hold channels at several corners. A parameter can be named
only once in an instance, so a planted offset goes in through ``inp`` and
``inn`` rather than ``VOS``.

========= ============================ ======================= ========= =========== ==========
Corner    File                         Macro                   Step (mV) Gain, DC    Bandwidth
                                                                         from source (MHz)
========= ============================ ======================= ========= =========== ==========
tt        ``tapvane_rnm_tt.svh``       ``TAPVANE_RNM_TT``      0.565     9.565       11.59
ss_cold   ``tapvane_rnm_ss_cold.svh``  ``TAPVANE_RNM_SS_COLD`` 0.564     9.640       11.51
ss_hot    ``tapvane_rnm_ss_hot.svh``   ``TAPVANE_RNM_SS_HOT``  0.556     9.627       9.10
ff_cold   ``tapvane_rnm_ff_cold.svh``  ``TAPVANE_RNM_FF_COLD`` 0.575     9.482       14.75
ff_hot    ``tapvane_rnm_ff_hot.svh``   ``TAPVANE_RNM_FF_HOT``  0.573     9.492       11.55
========= ============================ ======================= ========= =========== ==========

The files come from the model bench's fit on the extracted ``ota_core`` with
the other leaves on their schematics. The bench writes each one into its run
folder, and ``model/corners.tcl`` collects the five into ``model/``. The
first line of every file names its generator and the second the run. The
step and gain above are computed from the files' parameters, and the
bandwidth is the model's closed-loop bandwidth that the same run measured in
Icarus.

Not met
-------

Every row of the specification and every row of the gain steps is met in
the sign-off run named in the tables. Four budgets of the architecture are
missed while the rows that they serve are met, and they stand on the pending
list with their best figures. Each had at least three recorded attempts, and
each is out of reach in this architecture. The drawn core's area is over its
budget too (55,163 um2 against 50,000 um2), and no attempt has yet been made
to cut it. The I/Q pair's rows are met on transistors. Its model, its
logic's bench and flow, and the drawn feedback, trim DAC and reference are
not built yet.

=================== ============ ========= ==========================================
Budget              Present      Budget    Best attempt with every row met
=================== ============ ========= ==========================================
Supply current, tt  1.091 mA     0.84 mA   0.996 mA, held by the gain-error row
Set point, 1 sigma  2.90 mV      2 mV      2.47 mV, at a CM margin of 45.6 deg
CMFB tail, ss_cold  0.237 V      0.25 V    0.278 V, only past the gm/ID limit of 4.5
DM margin, gain 10  61.5 deg     65 deg    64.3 deg with the old resistor unit
=================== ============ ========= ==========================================

The note on the amplifier budgets records the attempts at the first three
budgets and the note on the tap switch width those at the DM margin, all on
the schematic. The supply current and DM margin above are from a run of
``supply`` and ``dm_loop`` at tt on the schematic after the input cascodes
were added, and the set point's spread predates them.
