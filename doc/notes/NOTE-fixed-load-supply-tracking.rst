Fixed-load current following the supply
=======================================

After the stage-1 loads were split into 30 uA fixed and 20 uA controlled, the
``cm_shift`` set point was trimmed to -0.4 mV at tt but came to +4.7 mV at
ss_cold, +9.0 mV at ss_hot and -8.9 mV at ff_cold. These runs used plain
ngspice with the corner headers of signoff on a trial netlist.

Cause
-----

The fixed-load diode M10 is fed by the NMOS mirror M5, whose drain sat at
``vdd`` minus one PMOS VSG. Its VDS therefore moved with the supply, from
0.80 V at ss_cold to 1.30 V at ff_cold, and channel-length modulation moved
the ratio M5/M4 from 2.026 to 2.067. The stage-1 tail M3 sits at a nearly
constant VDS of 0.35 V, so the fixed loads drifted against the tail by 2 %.
Because the fixed part now carries 60 % of the load current and the CMFB
transconductance at the stage-1 outputs was halved, a 0.45 uA error on each
side was enough to move the output common mode by 9 mV.

Fix
---

An nfet_01v8_lvt cascode (M43) was placed on M5 with its gate at ``vcm``. It
has the type and current density of the input pair, so the source of M43 is
held at the tail voltage and M5 sees the VDS of M3 (0.356 V against 0.355 V
at tt). The fixed-load width was then trimmed once at tt.

The set point now stays within -2.6 mV to +1.1 mV over the five corners, from
the schematic run in ``build/run-h1``.
