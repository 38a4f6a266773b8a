Trim logic
==========

The trim search is a small synchronous state machine in SystemVerilog
(``trim_search``). It sets the 6-bit code of the trim DAC at start-up from the
sign of the channel output, one bit per clock cycle, most significant bit
first. Every register of the search is cleared at once by the active-low
reset, and the release reaches the state machine through a two-flop
synchroniser. ``trim_sar`` is the channel's logic, one search and the gain
register (``trim_gain``), which holds a gain of 10 while the search runs.
``trim_sar_iq`` is the pair's, two searches and one gain register. In the
channel bench the logic runs inside ngspice through
``d_cosim`` and Icarus.

Ports
-----

======== ========= =====================================================
Port     Direction Function
======== ========= =====================================================
clk      in        1 MHz search clock, rising edge active
rst_n    in        reset, active low, released through two flops
cmp      in        latch output, 1 when ``outp > outn``
g        in [1:0]  gain pins ``g1 g0``
code     out [5:0] DAC code, bits ``d5`` to ``d0``
half     out       half unit of the DAC, on during the search
cmp_en   out       preamp enable (``en`` in the channel)
done     out       search finished, code held
gain     out [1:0] registered gain code, to the channel's ``g1 g0``
======== ========= =====================================================

The search outputs come straight from flip-flops, so the DAC and preamp
inputs never see a decoding glitch. ``cmp_en`` is the top bit of the state
register, high in the settling and search states only, so it cannot disagree
with the state.

Sequence
--------

We count rising edges of ``clk`` from reset release. Edge 1 is the first
rising edge at which ``rst_n`` is already high.

=========== =========================== ====== ====== ======
Edge        Action                      code   half   cmp_en
=========== =========================== ====== ====== ======
reset       all registers reset         100000 1      0
1 and 2     release passes the          100000 1      0
            synchroniser
3           ``cmp_en`` raised           100000 1      1
4 to 9      mid-code held, preamp       100000 1      1
            settles for 6 cycles
10          bit 5 decided, bit 4 set    ?10000 1      1
11 to 14    bits 4 to 1 decided, next   ...    1      1
            bit set
15          bit 0 decided, ``done``     final  0      0
            raised
=========== =========================== ====== ====== ======

Bit 5 is already set at reset, so mid-code is the trial for bit 5 and no edge
is spent setting it. The trial is held from reset to edge 10, and the
decision registered on edge 10 comes from the latch that fired on the falling
edge between edges 9 and 10. Every later trial is set on one rising edge and
decided on the next, with the latch firing on the falling edge in between.
The decision for a bit is therefore always the one made on that bit's own
trial. This avoids the one-edge fault in finding 2 of the design review.

At each decision ``cmp = 1`` means the trim is still too small and the bit is
kept, and ``cmp = 0`` clears it. After edge 15 the state machine stays in its
hold state and no output of the search changes until the next reset (the
gain register is described below). An offset beyond the
trim range simply ends at code 0 or 63, with ``done`` raised on edge 15 as
usual.

``half`` = 1 steers the half unit to ``ion``, against the trim, and 0 steers
it to ``iop``. The search keeps a bit while the trim is too small, so it ends
on the highest level at or below the target. With the half unit against the
trim during the search and with it at ``done``, that level rises by half a
step and the residual is centred within half a step. The DAC and the model
must keep the same direction.

Gain register
-------------

The gain code is passed to the analog as it stands on the pins and decoded
there.

======= ======
g1 g0   Gain
======= ======
00      10
01      20
10      5
11      5
======= ======

Every search runs at a gain of 10 (20 dB), whatever the pins. A code is
then found at one gain and no trial sees a gain step. At 14 dB the
comparator's offset referred to the source would double, so a search there
would no longer close the offset budget within 1 mV. A code found at 10 is
read at 5 and 20 with at most 0.105 of the OTA's own offset added.

================================= ===========================================
Interval                          ``gain``
================================= ===========================================
reset, up to edge 2               the pins, with no clock needed
edge 2 to edge 14                 00, a gain of 10
from edge 15, where ``done``      the pins' code of the last rising edge
rises
================================= ===========================================

Until the release has passed the synchroniser the output is the pins
themselves, through a multiplexer, so the gain is known in reset before the
clock runs. The register loads the pins on every edge and its output is
selected once ``done`` is high, so a change during the search waits for
``done`` and a change after ``done`` appears on the next rising edge. The
pins must change in reset or from a register on ``clk``, because the
register samples them on the rising edge without a synchroniser.

Reset release
-------------

``rst_n`` may rise at any phase of the clock. The synchroniser and the state
register are both cleared by ``rst_n`` directly, and the state register
moves only once the second synchroniser flop is set, so every state bit and
every output leaves reset on the same edge. A release within the recovery
time of edge 1 can leave the first synchroniser flop metastable. It resolves
within the period, and the whole sequence then starts on edge 1 or one cycle
later.

Timing in the channel bench
---------------------------

The channel bench drives ``clk`` with rising edges at 0.5 us plus whole
microseconds (50% duty, 2 ns edges) and releases ``rst_n`` at 3.0 us.

================================ ==========
Event                            Time (us)
================================ ==========
reset release                    3.0
edge 1                           3.5
edge 3, ``cmp_en`` rises         5.5
latch for bit 5 fires            12.0
edge 10, bit 5 registered        12.5
latch for bit 0 fires            17.0
edge 15, ``done`` rises          17.5
================================ ==========

The analog path has half a period (500 ns) from a code change to the latch
decision.

The bridges add about 3 ns to every edge. The input bridges switch at a
single threshold of 0.9 V with 1 ns delay, and the output bridges swing from
0 to ``vdd`` with 2 ns rise and fall times.

Co-simulation
-------------

``d_cosim`` accepts one digital input array and one digital output array, so
the wrapper ``trim_sar_cosim`` gathers the ports into two vectors. Both arrays
are listed in the instance from the top bit down.

====== ====== ==================================================
Vector Width  Bits, top first
====== ====== ==================================================
in     5      ``g1 g0 cmp rst_n clk``
out    11     ``gain1 gain0 done cmp_en half d5 d4 d3 d2 d1 d0``
====== ====== ==================================================

The pair's wrapper ``trim_sar_iq_cosim`` does the same for ``trim_sar_iq``
(``build/logic/trim_sar_iq.vvp``).

====== ====== ==================================================================================
Vector Width  Bits, top first
====== ====== ==================================================================================
in     6      ``g1 g0 cmp_q cmp_i rst_n clk``
out    19     ``gain1 gain0 done cmp_en_q half_q code_q[5:0] cmp_en_i half_i code_i[5:0]``
====== ====== ==================================================================================

In the pair ``done`` is high when both searches are done, and the gain
register leaves 00 only then. Both searches share the clock and reset, so
they finish on the same edge.

The wrappers carry ``timescale 1ns/1ps``, which Icarus needs under
``ivlng``, and every module declares its own ``timeunit`` and
``timeprecision``, so a testbench with another default timescale compiles it
the same. Verilog time then follows ngspice time. The channel bench includes
the bridges and the ``d_cosim`` instance from one file, which loads
``build/logic/trim_sar.vvp`` (``make logic``) through ``$ROOT`` and needs
``.param vdd``. Its analog nodes are ``clk``, ``rst_n``, ``q``, ``g0`` and
``g1`` in, and ``d0`` to ``d5``, ``half``, ``en``, ``done``, ``gain0`` and
``gain1`` out. The deck drives the pins ``g0 g1`` and wires ``gain0 gain1``
to the channel's ``g0 g1``.

Verification
------------

``tests/logic/run.tcl`` builds the logic and runs these checks in Icarus,
Yosys and plain ngspice. It exits non-zero when any of them fails.

* The self-checking testbench runs 126 searches against a comparator model.
  The model fires on the falling edge and answers 1 when the net trim is below
  the target, with the net trim in quarter steps taken as ``2 code - 63.5``
  with the half unit on and ``2 code - 62.5`` with it off. The targets lie
  beyond both ends, a quarter step either side of the boundaries of twelve
  codes, and in the middle of every code. Each search must end at the highest
  code whose half-on net trim is at most the target, must raise ``done``
  exactly once on edge 15, and must hold ``cmp_en``, ``half`` and the
  mid-code as in the sequence above. ``cmp_en`` must also be high at every
  falling edge on which the latch decides a bit. Inside the range the
  residual with the half unit off must be within one quarter step. One
  search is reset at edge 12, and the outputs must return to their reset
  values at once.
* Every search checks ``gain`` on every edge and in reset. Four searches
  change the pins in reset, 300 ns after edge 12 and 300 ns after edge 18.
  The code set in reset must reach ``gain`` at once, ``gain`` must be 00
  from edge 2 through edge 14, the change during the search must appear on
  edge 15 with ``done``, and the change after ``done`` must wait for edge
  19. One of them is reset at edge 14, after which ``gain`` must take the
  pins at once. The logic before the search was held at 20 dB fails 57
  of these checks.
* ``tests/logic/trim_sar_iq_tb.sv`` runs 24 searches of the pair with the
  pins at 14 dB, each channel against its own comparator model and target,
  the targets of I and Q in opposite order. Both codes must be the expected
  ones, ``done`` must rise on edge 15, and ``gain`` must be 00 during the
  search and the pins' code after it.
* The same testbench releases the reset at twelve phases of the clock, from
  700 ns before a rising edge to 300 ns after it, among them 1 ns, 0.5 ns,
  0.1 ns and 1 ps on either side of the edge, with the targets of codes 41
  and 22. Icarus models no metastability, so these cases check the edge
  count and the outputs, not how the synchroniser resolves.
* The reset test holds ``rst_n`` low with the comparator unknown, changes
  the gain pins with and without a clock, and counts every output bit that
  is x or z, ``gain`` included (``reset_unknowns``), and every output that
  differs from its reset value, which for ``gain`` is the pins' code.
* A deliberate test case runs the same testbench with a comparator that
  answers one period late. It must report failures, and the script counts
  that as a pass of the planted case.
* Yosys synthesises ``trim_sar`` from the RTL alone and reports its cell
  count (``synth_cells``, 61 generic cells in the last run).
* ``tests/logic/cosim_smoke.sp`` runs the compiled wrapper through
  ``d_cosim`` against a behavioural channel made of B sources and XSPICE
  gates, with an offset of -9 quarter steps. It must end at code 27 with
  ``done`` rising at 17.5 us and the half unit off. ``g0`` is high from the
  start and ``g1`` rises at 10.2 us, so ``gain0`` must be high in reset, both
  gain lines low at 12 us during the search, and both high at 19 us, which
  checks the order of both vectors through the bridges.

Ties between the net trim and the target are not tested, because the latch
decision is undefined there.

Around the real-number model, ``benches/logic_tb.sv`` lets the logic calibrate
the model of the channel for 109 planted offsets and three comparator
offsets, and the command bench ``logic`` of the channel's configuration runs
it with the reset test (rows ``logic_bench`` and ``logic_reset``). The model
has no gain input yet, so that bench holds the pins at 00 and checks only
that ``gain`` stays 00. The note
on the real-number model describes its checks. The logic's routed result is
in the note on the trim logic through OpenROAD.
