Common-mode shift at swing at ss_cold
=====================================

With the CMFB diodes drawn as 120/3 devices, ``cm_shift`` at ss_cold gave a
set point of +3.5 mV but a shift of 19.0 mV at 1 Vpp, above the 15 mV limit of
the specification. The same trial netlist gave 4.2 mV at tt. These runs used
plain ngspice with the corner headers of signoff.

Cause
-----

At ss_cold the output-side diode M11 took a VSG of 0.81 V from the 1.62 V
supply, so the diode node ``dcm`` sat at 0.81 V. With ``outp`` at 1.17 V the
top device of the pair A sense stack (M19) had a VDS of 0.07 V against a VDSAT
of 0.21 V. In triode the stack gives less current for the same gate voltage,
and the CMFB restores the current by raising the output common mode.

Fix
---

M11 and M12 were widened to 240/3 and the controlled loads to 120/3, which
keeps their 1:2 ratio. The wider diode runs closer to weak inversion and lifts
``dcm`` by 60 mV at ss_cold. Its gm rises with the width, so the diode pole
moved down only a little. The CM phase margin fell by about 5 deg, to
62.5 deg at tt and 57.9 deg at ff_cold.

The shift at ss_cold is now 5.1 mV (schematic, ``build/run-h1``). Note that
M19 is still below VDSAT at ss_cold at the positive peak (``outp`` at 1.17 V,
VDS - VDSAT = -73 mV, against -122 mV in the cell before these changes), so the
operating-point budget of 50 mV is still unmet there.

Second fix
----------

The top device of a stack is saturated while VDS - VDSAT > 0, and with its
source one VGS below the gate that margin is about ``dcm`` - V(gate) + Vth.
The native device's threshold with body effect is about 0.23 V at ss_cold,
so at the 1.15 V peak ``dcm`` must reach about 1.0 V, whatever the size of the
stack. A diode of W/L = 80 (240/3) sits 0.75 V below the 1.62 V supply there.

The diodes and controlled loads are now pfet_01v8_lvt at W/L = 1600 (M11) and
800 (M8, M9) with L = 1.5 um, deep enough in weak inversion to lift ``dcm`` to
1.01 V at ss_cold. The ``headroom_op`` bench, which forces the outputs to
1.15 V and 0.65 V, gives a top-device VDS - VDSAT of 64.6 mV at ss_cold and
345 mV at tt (``signoff sim signoff/tapvane.toml headroom_op --samples 0``,
schematic), and the row ``sense_headroom`` holds 50 mV at every corner.
