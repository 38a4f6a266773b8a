Real-number model
=================

``tapvane_rnm`` is a SystemVerilog model of one channel for a chip team's
top-level simulation in Icarus. The analog pins are ``real`` values, the
digital pins are those of the channel, and the real ``trim_sar`` drives it
as it drives the transistors. Every parameter comes from block simulations
at one corner, made by the command bench ``model`` in the channel's
configuration, and the model's closed-loop bandwidth is held within 10 % of
the transistors' at the same corner.

Ports
-----

========= ========= ==========================================================
Port      Type      Function
========= ========= ==========================================================
inp, inn  real in   mixer output, open-circuit voltage behind ``R_SOURCE``
vcm       real in   common-mode reference
outp      real out  differential output plus common mode
outn      real out
idd       real out  supply current of the channel
clk       in        1 MHz clock, the latch decides on its falling edge
code      in [5:0]  trim code (``d5`` to ``d0``)
half      in        half unit, high steers it to ``ion``
en        in        preamp enable
q         out       latch output, high when ``outp - outn`` is above ``VTRIP``
========= ========= ==========================================================

Equations
---------

Rin + Rs and Rf divide the input and the output onto the summing nodes, so
the OTA sees their Thevenin voltage through their parallel resistance.
With Rs = ``R_SOURCE``, beta = (Rin + Rs)/(Rin + Rs + Rf) and
R_sum = (Rin + Rs) || Rf, the voltage across the summing nodes is

    v_sum = (1 - beta) (v_in + VOS) - beta v_od + R_sum i_trim

where i_trim is the trim current into ``sumn`` less that into ``sump``,

    i_trim = IU (63 - 2 code) + IHALF (half ? 1 : -1).

The forward path from v_sum to the output is a two-pole OTA with a zero,

    A(s) = A0 (1 + s/wz) / ((1 + s/w1) (1 + s/w2)),    w1 = 2 pi FU_HZ / A0,

and an output stage y - K3 y^3 inside the loop, so the loop gain sets the
distortion at every frequency. At DC the output is

    v_od = (Rf/(Rin + Rs)) (v_in + VOS) + Rf i_trim

less the loop's small gain error. The output common mode is
``vcm + VOCM_SETPOINT + VOCM_SHIFT (v_od/0.5 V)^2``. Each pole is stepped
with an exact exponential update every ``STEP_NS``, the second from the
first's new value. A ``STEP_NS`` of 0.1 ns held the bandwidth within 0.2 %
of a 0.05 ns step (``model_bw_tb`` run by hand with the first tt fit), and
the calibration runs at 1 ns.

The latch samples ``v_od > VTRIP`` on the falling edge of ``clk`` while
``en`` is high and holds ``q`` until the next decision. The supply current is
the sum of the bias bank, the amplifier, the trim reference and DAC, and the
preamp while ``en`` is high.

Parameters and their fit
------------------------

``benches/model.tcl`` runs ``benches/model_blocks.sp`` with the corner's
models and cells (so ``ota_core`` from its extraction), fits the parameters
with ``model/fit.tcl``, writes them as a module of defparams
(``fit_parameters.sv``), as a list (``fit_parameters.txt``) and as a user's
include file (``tapvane_rnm_CORNER.svh``) into its run folder, and runs the
model's bandwidth testbench in Icarus. It then runs
the ``closed_loop`` deck itself at the same corner and prints the model's
bandwidth (``cl_bw_mhz``), the transistors' (``transistor_bw_mhz``) and
their difference (``bw_err_pct``).

============== ============= ================================================================
Parameter      tt default    Block simulation
============== ============= ================================================================
R_IN, R_F      999.8, 9998   ``feedback`` with 0.1 V across each resistor
A0, FU_HZ      2441, 74.8M   forward path, see below
FP2_HZ, FZ_HZ  27.7M, -58.4M forward path, least squares about the crossover
K3             0.047 /V2     closed loop at 0.25 V and 0.5 V out
VOD_MAX        1.753 V       closed loop driven far into the rails
VOS            0             closed loop, source where the output is zero
VOCM_SETPOINT  -0.75 mV      closed loop at zero output
VOCM_SHIFT     0.34 mV       closed loop at +/-0.5 V out
IU, IHALF      256, 124 nA   ``bias``, ``dac_ref`` and ``trim_dac`` at code 0, half high and low
VTRIP          0             ``comp_preamp``, three points within 1 mV
IDD_*          see file      one supply for each fixture, less the bias bank
============== ============= ================================================================

The forward path is measured with the core's own feedback cell on each
side. At DC the input cell closes the channel's own loop through inductors,
so the common mode settles as in the channel. Above a few hertz its Rf ends
at ``vcm`` and Rin + Rs at the drive, so the summing nodes are driven by the
Thevenin source of the real network. At the output, Rf runs to ``vcm`` as it
runs to the virtual ground, with the channel's loads. The note on the
forward-path fixture tells why the DC loop must be the channel's. Dividing the
response by Rf/(Rin + Rs + Rf) leaves A(s) as the loop sees it, with the
input capacitance of the pair and the DAC. This path has a gain-bandwidth
of 74.8 MHz at tt, about half the 136 MHz of the ``ota`` bench, which drives
the core's inputs from an ideal source. A model fitted to the core alone
would put the closed-loop bandwidth far too high.

A0 is read at 100 Hz and w1 where the magnitude of A falls 3 dB. With G = A (1 + s/w1)/A0,
the equation G (1 + s/w2) = 1 + s/wz is linear in 1/w2 and 1/wz, and is
solved by least squares from beta FU/3 to 4 beta FU, the band around the
loop's crossing. A zero beyond a hundred times the second pole is left out.
The DC gain terms come from operating points, because a DC sweep of the
closed loop under the kit's compatibility mode needs gmin stepping at every
point and takes minutes.

Parameter files
---------------

The model's defaults are the fit at tt on the extracted core. For every
corner, ``model/`` holds the fit as an include file that defines one macro
of named parameters, used as ``tapvane_rnm #(`TAPVANE_RNM_SS_HOT) ...``, so
no instance path is involved. The datasheet's section Model shows the use.
``fit::parameter_file`` writes the file in the model bench, and
``model/corners.tcl`` collects the five corners from the run folder of a
``signoff run`` or ``signoff sim`` of that bench (``make model_files``, on
the last ``signoff run`` unless ``MODEL_RUN`` names another folder). It
reads each file back,
fails when a corner is missing, a line cannot be read or the run holds no
netlist of ``ota_core``, and adds a second line that names the run and its
netlists. The files in ``model/`` come from
``signoff sim signoff/tapvane.toml model -j 2`` on the extracted core, whose
figures agree with the table below to the digits given.

``tests/model.test`` compiles a generated file with the model in Icarus and
reads every parameter back from the instance against the fitted values,
compiles two corners' files into one testbench with an instance each,
compiles the five committed files together, and checks that a value that
is not a number, a corner that cannot name a macro, a broken line and a
run folder without a corner or without a core netlist each fail.

Agreement with the transistors
------------------------------

From ``signoff run signoff/tapvane.toml``, extracted ``ota_core`` with the
other blocks on their schematics.

========= ============ ================= ======== ====== ======== =========
Corner    Model (MHz)  Transistors (MHz) Error    A0     FU (MHz) FP2 (MHz)
========= ============ ================= ======== ====== ======== =========
tt        11.59        12.00             3.5 %    2515   74.4     21.3
ss_cold   11.53        11.97             3.7 %    2734   76.5     19.7
ss_hot    9.07         9.40              3.6 %    2596   61.1     19.0
ff_cold   14.79        15.27             3.2 %    2392   90.7     24.1
ff_hot    11.51        11.94             3.6 %    1824   72.0     23.2
========= ============ ================= ======== ====== ======== =========

The model is low by 3.2 % to 3.7 % at every corner, against 1.3 % to 2.5 %
before the gain steps. Its feedback holds R_IN and R_F but not the tap
switches' Ron and capacitance, which are the likely cause; no run has
separated them. Its output load ends Rf
at ``vcm`` rather than at the summing node, which carries a small signal,
and its second pole stands for the input pole and the core's own second
pole together.

Limits of the model
-------------------

- It has no noise, and its common mode follows the output with no delay.
- ``VTRIP`` is the preamp's own offset, so the latch's offset is left out.
  The comparator's spread over mismatch is a row of the transistors.
- The DAC is linear by construction. Its DNL is the transistors'
  ``dac_dnl`` rows.
- The supply current does not depend on the code or on the signal.
- K3 is fitted to the closed loop's compression at DC, where the loop gain
  is about 240, and placed inside the loop. At 1 MHz the loop gain is
  about 7, so the model's HD3 there is 11 dB to 21 dB above the
  transistors' (the table Model records).

Logic testbench
---------------

``benches/logic_tb.sv`` lets the real ``trim_sar`` calibrate three copies of
the model at tt, with the gain pins at 00 because the model has no gain
input yet, one with the fitted comparator and two with ``VTRIP`` at
+2.5 mV and -2.5 mV, the comparator's offset budget at its input. Planted
offsets run from -20.1 mV to +20.1 mV at the mixer, 0.37 mV apart, so none
sits on a step. After each search it checks that ``done`` is high and
``half`` and ``en`` are low, that the code is the one whose residual, less
the comparator's offset referred to the input, is nearest to zero, and
within +/-15.75 mV that the residual read from the output is within half a
step plus that offset, and that ``gain`` is still 00. The half unit moves each decision level from the
midpoint between two codes by its own error, ``abs(IU - 2 IHALF) (Rin + Rs)``, which
is 8.0 uV at tt, and there the two residuals differ by twice that. A code
one away from the nearest is therefore taken only where they differ by less
than 16 uV. The first version of the bench allowed once the error, and after
the DAC was resized it failed 3 of 1563 checks on planted offsets that sat
within 8 uV of a decision level. The bench prints ``failures``. With the
gain register in ``trim_sar`` it gave 0 of 1890 checks in
``signoff sim signoff/tapvane.toml logic flow``, and the planted fault that
leaves the half unit on after ``done`` gave 411 on a patched copy of the
tree through ``benches/logic.tcl``, as it did in the last
``signoff run signoff/tapvane.toml`` before the gain register.
The planted circuit fault, the OTA bias branch at a quarter of its width,
takes the model's bandwidth to 1.82 MHz to 2.83 MHz over the corners, below
the 3 MHz of ``model_cl_bw``, in the faults check of the same sign-off run.
