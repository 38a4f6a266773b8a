# Tapvane

Tapvane is one channel of the fully differential baseband amplifier for the I
and Q paths of a direct-conversion receiver on SKY130. A two-stage Miller OTA
with a continuous-time two-pair CMFB is closed with res_high_po resistors for
a gain of 10 and at least 3 MHz of bandwidth. A 6-bit current DAC injects a
trim current into the summing nodes, and a successive-approximation search
sets its code at start-up from the sign of the output, so the mixer's DC
offset never saturates the channel filter that follows.

The gain is set from two pins, `g1 g0`: 00 gives 10 (20 dB), 01 gives 20
(26 dB), and 10 or 11 give 5 (14 dB). Only Rf changes, through switched
taps on one resistor string, and at 14 dB a second Miller capacitor is
switched in. The trim logic registers the pins and applies a change only in
reset or after `done`, so a change during the search waits for its end and
the code found at one gain is kept at the others.

The whole channel is built as transistors from xschem leaf cells, with the
trim search in SystemVerilog running inside ngspice through d_cosim. The OTA
core with its CMFB pairs is drawn in Magic by one Tcl script, and every row
of the channel is simulated on its extraction.

![ota_core layout](doc/ota_core_layout.png)

```
 inp -Rs-[Rin]-+ sumn -> ota inp     ota outp -+- sensep, Rf to sump, load, preamp inp
 inn -Rs-[Rin]-+ sump -> ota inn     ota outn -+- sensen, Rf to sumn, load, preamp inn
               |                                |
 dac_ref -iu-> trim_dac: iop -> sump, ion -> sumn    comp_preamp -> comp_latch -> q
                  ^ code[5:0], half                               (falls)       |
                  +------------------------- trim_sar (rises) <-----------------+
 iref -> bias -> ib_ota, ib_ref, ib_cmp
```

| Cell | File | Contents |
|---|---|---|
| `ota_core` | `design/ota_core.sch` | Two-stage Miller OTA with its two-pair CMFB, sense gates on their own ports, drawn by `layout/ota_core.tcl` |
| `feedback` | `design/feedback.sch` | Rin a 2 by 2 array of the res_high_po unit, Rf a string of 20 units with switched taps at 5, 10 and 20, typed out by `scripts/feedback.tcl` |
| `bias` | `design/bias.sch` | Mirror bank fed by the 10 uA reference |
| `dac_ref` | `design/dac_ref.sch` | Forces `vcm` across 36 Rin units, mirrors the current down to eight copies of Iu |
| `trim_dac` | `design/trim_dac.sch` | 63 PMOS unit sources and a half unit, typed out by `scripts/trim_dac.tcl` |
| `comp_preamp` | `design/comp_preamp.sch` | 5T OTA, tail cut when `en` is low |
| `comp_latch` | `design/comp_latch.sch` | StrongARM latch on the falling edge with a set-reset output |
| `amplifier` | `design/tapvane.spice` | `ota_core`, `feedback`, the gain decode in the kit's cells and the amplifier's wire loads, shared by the channel and every loop bench |
| `tapvane` | `design/tapvane.spice` | The channel, hand-written SPICE joining the leaves and the kit's buffers |
| `trim_sar` | `design/trim_sar.sv` | Trim search and gain register, with `design/trim_sar_cosim.sv` as its d_cosim wrapper, through OpenROAD by `flow/flow.tcl` |
| `iref_split` | `design/iref_split.sch` | One 10 uA reference mirrored into one for each channel of the pair |
| `tapvane_iq` | `design/tapvane_iq.spice` | The I/Q pair, hand-written SPICE: two channels on `iref_split`, sharing the supply, `vcm`, clock, reset and gain pins |
| `trim_sar_iq` | `design/trim_sar_iq.sv` | The pair's two searches side by side with one gain register, `done` when both are done, with `design/trim_sar_iq_cosim.sv` as its d_cosim wrapper |
| `tapvane_rnm` | `design/tapvane_rnm.sv` | Real-number model of the channel for Icarus, fitted by `model/fit.tcl`, with each corner's parameters in `model/tapvane_rnm_CORNER.svh` |

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). The design notes in
`doc/` are Amplifier, Trim reference, trim DAC and comparator, Trim logic,
OTA core layout, Real-number model, Trim logic through OpenROAD and the
design review. One short note for each design failure met so far is in
`doc/notes/`. The
tables Results at the corners, Mismatch over 100 seeds, Crossings of the
corner ranges, Model records, the amplifier's operating points and the
datasheet's tables are written by scripts from the runs they name.

## Results

Every figure below comes from one `signoff run signoff/tapvane.toml` on this
machine (2026-12-26, after the I/Q pair, the input cascodes and the plate
keepers), which ends SIGNOFF PASS, with `ota_core` simulated from
its extraction (capacitance only) and the other leaves on their schematic
netlists with their estimated wire loads. The model rows come from the
real-number model fitted at each corner, and the logic rows from Icarus and
OpenROAD. The worst case is taken over the five corners of the configuration
(tt, ss_cold, ss_hot, ff_cold, ff_hot), or over 12 fixed mismatch seeds at
tt where the row says so. The table Results at the corners has every row at
every corner.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| Closed-loop bandwidth, gain of 10 | >= 3 MHz | 11.98 MHz | 9.42 MHz | ss_hot |
| Differential-loop phase margin | >= 55 deg | 63.3 deg | 60.5 deg | ff_cold |
| Common-mode-loop phase margin | >= 45 deg | 59.9 deg | 55.7 deg | ff_cold |
| Trim reference phase margin | >= 45 deg | 67.3 deg | 63.0 deg | ss_cold |
| Trim range at the input, shorter end | >= 15.75 mV | 17.66 mV | 17.37 mV | ss_hot |
| Offset after trim, 12 seeds | <= 1 mV | | 0.350 mV | tt seed 4 |
| Offset before trim, sigma of 12 seeds | reported | 0.391 mV | | |
| Whole channel, offset after start-up and trim | <= 1 mV | 0.165 mV | 0.250 mV | ss_hot |
| Output CM shift at 1 Vpp | <= 15 mV | 0.36 mV | 6.29 mV | ss_hot |
| Output CM shift at 1 Vpp, 12 seeds | <= 15 mV | | 9.80 mV | tt seed 1 |
| HD3 at 1 Vpp and 1 MHz | <= -50 dBc | -77.5 dBc | -71.1 dBc | ss_hot |
| Supply current, trim idle | <= 1.2 mA | 1.093 mA | | tt only |
| Start-up from the supply ramp | <= 5 us | 1.62 us | 1.79 us | ss_hot |
| Start-up, 12 seeds | <= 5 us | | 1.79 us | tt seed 1 |
| Input noise at 1 MHz (stretch) | <= 15 nV/rtHz | 11.6 | 13.7 | ss_hot |
| Gain error from the pins (stretch) | <= 0.5 % | 0.083 % | | tt only |
| Tone gain over 10 Rin/(Rin + Rs) | 0.97 to 1.03 | 0.999 | 0.997 | ff_hot |
| Search end against the nearest code, +5.1 mV and -5.1 mV | 0 codes | 0 and 0 | | tt only |
| Residual after trim, +5.1 mV and -5.1 mV | <= 0.57 mV | 0.165 and 0.127 mV | | tt only |
| Residual after trim, +15.5 mV and -15.5 mV | <= 1 mV | | 0.135 and 0.201 mV | ff_cold, ss_hot |
| Top sense device VDS - VDSAT at the 1.15 V peak | >= 50 mV | 349 mV | 68.4 mV | ss_cold |
| Comparator offset, 12 seeds | within +/-3 mV | | +1.58 mV | tt seed 9 |
| Comparator offset, mean -/+ 3 sigma of 12 seeds | within +/-2.5 mV | | -1.91 to +2.31 mV | tt |
| Comparator offset, mean of 12 seeds | within +/-0.5 mV | | +0.20 mV | tt |
| Trim DAC DNL | <= 0.3 LSB | 0.017 LSB | 0.030 LSB | ss_cold |
| Trim DAC DNL, 12 seeds | <= 0.3 LSB | | 0.110 LSB | tt seed 5 |
| Trim error left by the unit current settling | <= 0.027 mV | 0.0007 mV | 0.0048 mV | ss_hot |
| Model's closed-loop bandwidth | >= 3 MHz | 11.59 MHz | 9.10 MHz | ss_hot |
| Model against the transistors' bandwidth | <= 10 % | 3.3 % | 3.7 % | ss_cold |
| Failed checks of the logic's bench around the model (Icarus) | 0 | 0 of 1890 | | |
| Trim logic outputs unknown after reset (Icarus) | 0 | 0 | | |
| Trim logic after OpenROAD: violations, setup and hold slack | 0, >= 0, >= 0 | 0, 98.4 ns, 0.213 ns | | slow and fast, 5 % derate |

The rows at the other gains are the project's own, from the same run.

| Row at gains of 5 and 20 | Limit | Gain of 5, tt | Gain of 20, tt | Worst |
|---|---|---|---|---|
| Closed-loop bandwidth from the source | >= 3 MHz | 12.61 MHz | 5.38 MHz | 4.21 MHz, 20, ss_hot |
| Differential-loop phase margin | >= 55 deg | 64.1 deg | 73.5 deg | 61.3 deg, 5, ff_cold |
| Common-mode-loop phase margin | >= 45 deg | 71.8 deg | 59.5 deg | 55.0 deg, 20, ff_cold |
| HD3 at 1 Vpp and 1 MHz | <= -50 dBc | -76.2 dBc | -76.6 dBc | -68.5 dBc, 20, ss_hot |
| Output CM shift at 1 Vpp | <= 15 mV | 0.40 mV | 0.35 mV | 6.34 mV, 5, ss_hot |
| Whole channel started at 20, offset after trim | <= 1 mV | | 0.165 mV | 0.251 mV, ss_hot |
| Whole channel started at 5, offset after trim | <= 1 mV | | | 0.249 mV, ss_hot |
| Either gain line during the search, started at 5 or 20 | <= 0.1 V | 0 V | 0 V | 0 V at every corner |
| Gain from the pins against 5, 10 and 20 | +/-0.1 dB | -0.005 dB | -0.011 dB | -0.029 dB, 20, ff_hot |
| Gain from the pins, 12 seeds, at 5, 10 and 20 | +/-0.1 dB | | | -0.019, -0.021 and -0.023 dB |
| Step 5 to 10 and 10 to 20, 12 seeds | 5.97 to 6.07 dB | | | 6.013 to 6.030 and 6.008 to 6.027 dB |
| Offset at 5 and 20 with the code found at 10, 12 seeds | <= 1 mV | | | 0.367 and 0.341 mV, tt seed 4 |
| Output settled within 1 % after a gain change, plates preset to a rail | <= 1 us | | | 0.160 us, ss_hot |
| Input noise at 1 MHz (stretch) | <= 15 nV/rtHz | 12.5 | 11.1 | 14.8, 5, ss_hot |

The gain at 10 from the pins is -0.007 dB at tt, so the three gains track
within 0.024 dB at every corner. `gain_settle` covers the first switch-in of
the 14 dB capacitors with their plates preset to `vss` (the run's default)
and every change after it, 20 to 5 included; the same bench at every
corner with the plates preset to `vdd` (`--at plate=1`) was run outside the
sign-off run (engineering note "Floating plates of the 14 dB capacitors").

The I/Q pair's rows are the project's own, from the same run, with each
channel's `ota_core` from its extraction. The match rows are judged at
26 dB, where the phase at 1 MHz is largest, as mean plus and minus
3 sigma of 12 seeds at tt.

| Row of the pair | Limit | tt | Worst | Where |
|---|---|---|---|---|
| OTA gain-bandwidth of I against Q, 1 sigma of 12 seeds | <= 0.9 % | 0.63 % | | tt |
| I/Q gain difference at 1 MHz, mean +/- 3 sigma | +/-0.1 dB | -0.028 to +0.032 dB | | tt |
| I/Q phase difference at 1 MHz, mean +/- 3 sigma | +/-0.5 deg | -0.150 to +0.198 deg | | tt |
| Image rejection, every seed | >= 40 dB | | 58.2 dB | tt seed 6 |
| I/Q difference without mismatch | as above | 0 dB, 0 deg | 0 dB, 0 deg | every corner |
| Both channels calibrating at once, +15.5 mV on I and -15.5 mV on Q | <= 1 mV | | 0.196 and 0.200 mV | ff_hot, ss_hot |
| `done` after the pair's search | high | high | high | every corner |
| Supply current of the pair, trims idle, clock running | <= 2.4 mA | 2.193 mA | | tt only |
| Q's output at 1 MHz against I's 1 Vpp, shared sources of the stated impedance | <= -60 dB | -152.7 dB | -141.1 dB | ss_hot |
| The same, 12 seeds | <= -60 dB | | -131.3 dB | tt seed 12 |

Without mismatch the two channels are the same netlist with the same
stimulus, so their difference is zero to the simulator's precision. A
systematic difference will come only from a drawn pair. The crosstalk rows
hold the supply (1 Ohm), `vcm` (1 kOhm) and `iref` (1 MOhm in parallel with
the 10 uA) of the datasheet's operating conditions, and Q rejects the
shared ripple as common mode, so the seeded row is the one that sees a
coupling path.

The loop margins are measured in their decks from the two injections with
complex `let` and `meas ac`, and HD3 with `fourier` over the last whole
period. The channel benches start from a 1 us supply ramp. At tt with
+5.1 mV planted the search ends at code 40 and with -5.1 mV at code 22, the
codes nearest to the untrimmed offset. The gain from the pins is 0.083 % below 10
at tt (`closed_loop`, extracted core).

The run's four planted faults are caught: the comparator's inputs swapped
in the channel (`function_tt`, 22.8 mV after trim at tt), the OTA bias
branch drawn at a quarter of its width (`model_cl_bw`, the model's
bandwidth falls to 1.84 MHz at ss_hot), the half unit left on after `done`
(`logic_bench`, 411 failed checks) and the 14 dB capacitors' switch decoded
from `gain0` instead of `gain1` (`dm_pm_gains`, 46.2 deg at ff_cold at a
gain of 5). The pair's logic has no planted fault yet (`signoff/pending`).

The drawn core has its own configuration, `signoff/ota_core.toml`, whose run
ends SIGNOFF PASS: zero DRC errors in the KLayout deck and Magic's full
rules, an LVS match, 55,163 um2 (over the architecture's 50,000 um2 budget,
listed in `signoff/pending`), and a gain-bandwidth on the one-pole slope
(|A| f at 1 MHz, inputs driven through the summing nodes' impedance) of
60.4 MHz at worst (ss_hot) against the 45 MHz row, on the extraction. Its
planted layout fault (a drain strap of the input quad on the other side) is
caught by LVS.

`make mismatch` runs `channel`, `cm_shift`, `comparator`, `startup` and
`iq_match` at tt over 100 fixed seeds, and `gain_steps` over 12 seeds at
ff_hot, and `make crossings` runs the block benches at six
crossings of the corner ranges. Their tables are records, misses included.
`make records` runs the model at each corner's fit for the whole trim
transfer, the calibration of planted offsets across and beyond the range and
a long output spectrum, and writes the table Model records, misses included.
The mismatch and crossings tables were run again on the present cells
(2026-12-26). The model records were not: `make records` stops at ss_cold,
where the model fitted to the cascoded core compresses its output to
0.367 V of the 0.5 V record (engineering note "Model compression after the
input cascodes", listed in `signoff/pending`), so the table Model records
is from the cells before the cascodes. Over 100 seeds
every row of `make mismatch` is met: the offset after trim is 0.397 mV at
worst (0.398 mV sigma before trim), the comparator's offset -1.90 to
+2.16 mV as mean plus and minus 3 sigma, the I/Q gain and phase differences
-0.034 to +0.036 dB and -0.200 to +0.200 deg, and the image rejection
53.8 dB at worst. Over 12 seeds at ff_hot the gain at 20 is -0.040 dB at
worst.

`signoff/pending` holds four budgets of the architecture that are missed
while the rows they serve are met: the supply current (1.091 mA against
0.84 mA at tt on the schematic), the spread of the CM set point over
mismatch, the CMFB tail node at ss_cold and the DM margin at a gain of 10
(61.5 deg against 65 deg at tt on the schematic). Each has at least three
recorded attempts and stands with its best figure. It lists the drawn
core's area (55,163 um2 against 50,000 um2), which no attempt has yet tried
to cut, and the parts not built yet: the pair's model, the pair logic's
bench, flow and planted fault, the drawn feedback, trim DAC and trim
reference, and the pair's macro.
One row that the specification holds at typical only is missed at the
crossings: the supply current, 1.239 mA at ff, 1.98 V, 85 C with the
passives high. The gain error, missed there before the input cascodes, is
0.201 % at worst. The crossings table records them, and no limit judges
them there. The rows at gains of 5 and 20 whose benches the crossings run
(loop, HD3, CM shift and the channel at 20) are met there; `gain_steps`,
`gain_change` and the pair's benches were not run at the crossings.

## Running it

On a fresh machine of this kind, the whole channel at tt runs with

    make channel

which builds the netlists, the logic, the layout and the routed trim logic
and prints the channel's figures (planted +5.1 mV, start-up, calibration and
a 250 kHz tone). The tests run with

    make test

which runs the project's own tests (`tclsh tests/run.tcl`), prints
`signoff/pending` and runs `signoff run` on each configuration in `signoff/`.
`.ci/run` installs the packages, empties HOME and calls `make test`.

The project needs these tools on PATH: `signoff` (the sign-off command),
ngspice 45 with its ivlng d_cosim library, xschem, Magic, Netgen, KLayout,
Icarus Verilog, Yosys, OpenROAD with the stock flow under `$FLOW_HOME`,
gnuplot, and the sky130A PDK under `$PDK_ROOT`. `signoff` is the project's
sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off.

Other targets write records and documents, and are not run by CI:

| Target | Writes |
|---|---|
| `make flow` | the routed trim logic under `build/flow` (also part of `make all`) |
| `make records` | the table Model records and `doc/trim_transfer.png`, after a `signoff run` |
| `make plots` | the datasheet's PNGs in `doc/`, from their benches |
| `make datasheet` | the datasheet's tables, from the last `signoff run` of the channel |
| `make optable` | the amplifier's operating-point table |
| `make mismatch` | the table Mismatch over 100 seeds |
| `make crossings` | the table Crossings of the corner ranges |
| `make model_files` | each corner's model parameters in `model/`, from the last `signoff run` |

`klayout -zz -r layout/png.py` redraws `doc/ota_core_layout.png` (KLayout runs
only Python and Ruby macros, so this one script is not Tcl).

## Run times

On this machine (8 cores, 23 GB), `.ci/run` on a clean clone of commit
0d2b9a5 took 13 min 8 s of wall time with the I/Q pair, nearly all of it in
the two `signoff run`s, which run the benches in parallel, and about 80 s
in the OpenROAD flow of `make all`. It took 18 min 37 s before the pair,
with the slower `cm_shift`, channel and `comparator` benches. In the
sign-off run the longest run of `channel` took 30 s of wall time and of
`iq_channel`, the pair's calibration, 101 s, with the benches sharing the
cores. The channel's CPU time alone against the architecture's 60 s budget
was not measured again after the shorter transient. `make crossings` took about 5 min of wall time
on 5 cores and `make plots` about 4 min on 2, run side by side, and
`make mismatch` about 19 min on 7 cores with the pair.

The five benches that took the most wall time in the sign-off run of
2026-12-26 (`signoff run signoff/tapvane.toml`, 8 min 58 s of wall time on
8 cores), each run timed from its command file to the last write of its
log and the runs of one bench added up:

| Bench | Runs | Total (s) | Longest run (s) |
|---|---|---|---|
| `iq_crosstalk` | 17 | 716 | 55 |
| `gain_change` | 17 | 691 | 50 |
| `channel` | 27 | 684 | 30 |
| `iq_channel` | 5 | 423 | 101 |
| `hd3` | 15 | 167 | 13 |

`cm_shift` (481-point DC sweep, 158 to 176 s a run before) and `comparator`
now find their figures from separate operating points and shorter runs
(engineering note "Bench run time"), and the channel transient ends at
24.55 us.
