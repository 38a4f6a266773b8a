Gain of the OTA core at ff_hot
==============================

At ff_hot the gain from the pins read -0.039, -0.052 and -0.082 dB against
5, 10 and 20, with ``ota_core`` extracted (see the note on the Rin array).
A straight line in the noise gain fits them as a gain-independent -0.25 %
plus NG/2900. With the 2 by 2 Rin the worst of 12 seeds at 20 then sat
0.007 dB inside the 0.1 dB limit, and the project's budget of 0.06 dB for
the mean at 26 dB was missed.

Cause
-----

There is no gain-independent error in the resistor ratio. With the core
replaced by an ideal differential gain of 1e7 the errors fell below
0.001 dB (see the note on the gain error at 26 dB). The constant of the fit
comes from A0 itself, which moves with the gain setting:

- Taken one by one, the three errors give A0 = NG/(1 - G/G_nominal) of
  1340, 1840 and 2240 at noise gains of 6, 11 and 21.
- Stage 2 is loaded by 10 kOhm in parallel with its feedback string of 6,
  11 or 21 units, about 3.8, 5.3 and 6.9 kOhm with the unit's 1.036 kOhm
  at tt. These are in the ratio 1 : 1.39 : 1.79, near the 1 : 1.37 : 1.67
  of A0, so stage 2's gain is mostly set by the load and A0 is lowest at
  the lowest gain.
- Stage 1 was the other weak part. Its output resistance was the input
  pair's drain resistance in parallel with the loads, and the pair's gds
  (4.3 uS at L = 4 um) does not fall with a longer channel. Lengthening
  the load cascodes M44 and M45 from 0.5 um to 1 um alone left the errors
  at -0.035, -0.047 and -0.074 dB at ff_hot (schematic).

Fix
---

The input pair is cascoded (M51, M52, nfet_01v8_lvt 100/0.5), so the
pair's gds no longer sets stage 1's output resistance. Their gates
(``ncas``) come from a diode M53 (W/L = 1/8, 2.5 uA from M54, a one-finger
copy of M46) whose source is the tail, so the cascode bias follows the
input common mode. The tail M3 grew from 200 to 205 um to carry the
diode's 2.5 uA, so the pair keeps its current (98.6 uA at tt against
98.7 uA before, from a scratch ``.op`` of the channel on the schematic). In the extracted core at
the five corners M1 keeps 0.27 to 0.40 V of VDS and the cascode at least
0.32 V, with 0.20 V and 0.27 V above VDSAT at ss_cold (a scratch ``.op``
deck reading kit replicas at the core's node voltages).

The stage-2 load is the specification's and is left as it is. With the
cascodes A0 at the three gains is 3830, 5200 and 6300 at ff_hot, so the
error at 20 is a third of what it was.

Results
-------

Gain from the pins against nominal, in dB, from ``signoff sim
signoff/tapvane.toml gain_steps``:

==============================  ======  ======  ======  ====================
Core                            5       10      20      Run
==============================  ======  ======  ======  ====================
Before, extracted, ff_hot       -0.039  -0.052  -0.082  note on the Rin array
M44 at L = 1, schematic, ff_hot -0.035  -0.047  -0.074  ``build/core_gs_head``
Cascoded, schematic, ff_hot     -0.014  -0.018  -0.029  ``build/core_gs_ffh``
Cascoded, extracted, ff_hot     -0.014  -0.018  -0.029  ``build/core_gain_ff``
Cascoded, schematic, tt         -0.005  -0.007  -0.012  ``build/core_gs_tt``
==============================  ======  ======  ======  ====================

The second row ran the previous schematic through a scratch copy of the
configuration, which is not kept.

Over 12 seeds at ff_hot with the extracted core (``signoff sim
signoff/tapvane.toml gain_steps --corner ff_hot --samples 12 -j 2 --out
build/core_gain_ff``) the errors spread over -0.027 to 0.000 dB at 5,
-0.031 to 0.000 dB at 10 and -0.040 to -0.013 dB at 20. The steps from 5
to 10 and from 10 to 20 lay between 6.004 and 6.026 dB.

At the five corners, nominal devices and 12 seeds at each (``signoff sim
signoff/tapvane.toml gain_steps --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
-j 2 --out build/core_final_gs``, extracted core), in dB:

=======  ======  ======  ======  ==================
Corner   5       10      20      20 over 12 seeds
=======  ======  ======  ======  ==================
tt       -0.005  -0.007  -0.011  -0.023 to +0.005
ss_cold  -0.004  -0.005  -0.006  -0.028 to +0.014
ss_hot   -0.005  -0.007  -0.010  -0.021 to +0.006
ff_cold  -0.006  -0.008  -0.014  -0.025 to +0.003
ff_hot   -0.014  -0.018  -0.029  -0.040 to -0.013
=======  ======  ======  ======  ==================

Every one of the 60 samples at each gain is within 0.040 dB of nominal,
and the mean at 26 dB is within 0.029 dB at every corner, inside the
0.06 dB that the architecture allows it.

The cascodes cost some margin in the extracted core at tt (``signoff sim
signoff/tapvane.toml dm_loop cm_loop --corner tt``): the DM margin at a gain
of 10 fell from 64.7 to 63.3 deg, and the worst CM margin of the three gains
from 62.2 to 59.5 deg (both before from the note on the Rin array). Of
the CM margin the input cascodes take only 0.4 deg on the schematic (see
the note on the CM margin at tt). Over
the five corners the worst is 60.5 deg DM and 55.0 deg CM, both at ff_cold
(``build/core_final_loops``), and the sense headroom at ss_cold is 68 mV
(``build/core_loops_ext``).

The output CM shift at 1 Vpp (``cm_shift``, extracted core) is 0.36 mV at
tt and 6.29 mV at ss_hot (``build/core_final_cms_tt`` and
``build/core_final_cms``), against 0.75 and 3.43 mV in the last sign-off
table and the 15 mV limit of the specification. Most of the rise at ss_hot
is in the CM set point, and it predates the cascodes: a scratch ``.op`` of
the channel at ss_hot put the set point at 3.98 mV with the previous
schematic and at 4.60 mV with the cascodes (0.97 and 0.23 mV at tt).
