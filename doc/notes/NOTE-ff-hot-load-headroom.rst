Stage-1 loads out of saturation at ff_hot
=========================================

A sign-off run on the schematic gave a closed-loop gain at the pins of 9.596 at
ff_hot (about 48 dB of open-loop gain) against 9.88 at tt, and an output
common-mode set point of +16.0 mV in ``cm_shift`` at ff_hot. The whole channel
then missed its gain window at ff_hot, and ``startup`` ended 16.3 mV from
``vcm``.

Cause
-----

The stage-1 outputs sit one stage-2 VSG below ``vdd``. With stage 2 in
pfet_01v8_lvt at W/L = 400/0.5, that VSG was 0.48 V at tt and only 0.286 V at
ff_hot, where the loads need a VDSAT of 0.21 to 0.23 V. An ``.op`` of the
``closed_loop`` circuit at ff_hot showed:

- the controlled loads M8 and M9 at a VSD of 0.286 V with gds = 22.9 uS,
  five times their tt value, so the stage-1 gain collapsed;
- the output-side diode M11 at a VSD of 0.498 V carrying 42.1 uA while M8
  carried 40.0 uA, so the CMFB had to unbalance its pairs by 3.2 uA to feed
  the loads, which lifted the output common mode by 16 mV.

Fix
---

- Stage 2 is now 1000/1 at 350 uA. The longer channel raises its VSG to
  0.371 V at ff_hot and 0.548 V at tt, and it cuts the device's gds from
  141 uS to 64 uS.
- Each load is now a fixed part of 30 uA at L = 12 um and a controlled part of
  20 uA at L = 3 um, mirrored 1:2 from a 40 uA diode of the same L.
- With M8 and M11 both long and both saturated, their VSD difference no
  longer moves the set point.

The ``cm_shift`` set point at ff_hot is now +0.76 mV and the gain at the pins
is 9.925 (from the schematic, ``build/run-h1``).
