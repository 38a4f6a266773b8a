Floating plates of the 14 dB capacitors
=======================================

The switched plates ``wp`` and ``wn`` of C3 and C4 touched only the drains
of their switches M49 and M50. At gains of 10 and 20 the switches are off,
so the plates floated and would sit on a chip where leakage put them. On
the schematic at ss_hot the first change to a gain of 5 after the start-up
moved the output common mode by 180 mV (Design review of the architecture,
section Review of the signed-off gain steps). ``gain_change`` then timed
only a later change, from a plate 0.11 V from its operating level.

Cause
-----

Nothing defined the plate while its capacitor was out. At the switch-in
the charge between the plate and stage 1's output level is shared with
the stage-1 output node, which has only Cc and its own wiring against it.

Fix
---

- Each plate has a keeper (M55, M56, nfet_03v3_nvt 0.42/0.9) to a node
  ``hold``, with its gate on ``lowgain_n``. It is on at gains of 10 and 20
  and off at 5. The native device stays on with the 0.38 V of VGS that is
  left at ff_hot, where ``hold`` is highest.
- ``hold`` is the drain of a diode M57, a replica of the stage-2 device M13
  at 5 uA and its current density, fed by M58 from ``ib``. It sits one
  stage-2 VSG below ``vdd``, where stage 1's outputs sit, so the off
  switch has no voltage across it and the switch-in moves no charge.
- ``gain_change`` forces both plates to ``vss`` (``plate=0``) or ``vdd``
  (``plate=1``) through the keepers until 5 us, and then times the first
  switch-in of the capacitors and a change from 20 to 5.

In the extracted core ``hold`` is 4.5 to 13.6 mV below ``s1p`` and ``s1n``
over the five corners (a scratch ``.op`` deck, not kept). At tt the plates
read 1.243 V just before the first switch-in from either rail, and the
worst settling after a gain change is 0.121 us with either preset
(``signoff sim signoff/tapvane.toml gain_change --corner tt --at plate=0``
and ``--at plate=1``, runs ``build/core_gc_p0`` and ``build/core_gc_p1``,
extracted core).

Over the five corners with the plates preset to ``vss`` (``signoff sim
signoff/tapvane.toml gain_change --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0 -j 2 --out build/core_final_gc``, extracted core), settling
times in us:

=======  =============  ===========  =======  ========  ========  =====
Corner   Plate before   First 10->5  5->20    20->10    10->20    20->5
=======  =============  ===========  =======  ========  ========  =====
tt       1.243 V        0.085        0.121    0.093     0.112     0.094
ss_cold  0.902 V        0.088        0.112    0.096     0.104     0.097
ss_hot   1.075 V        0.098        0.160    0.109     0.147     0.114
ff_cold  1.427 V        0.071        0.092    0.078     0.084     0.098
ff_hot   1.599 V        0.082        0.132    0.090     0.120     0.092
=======  =============  ===========  =======  ========  ========  =====

The same run with the plates preset to ``vdd`` (``--at plate=1 --out
build/core_final_gc1``) gave the same times at four corners and within
0.6 ns at ff_hot, since the keepers have brought either preset back to
``hold`` long before the first switch-in. The first switch-in is no longer the slowest change,
and the row ``gain_settle`` (at most 1 us) is met with 0.160 us at worst
(ss_hot).
