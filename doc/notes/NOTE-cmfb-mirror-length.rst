CM margin and gain against the CMFB mirror length
=================================================

To cut the set-point spread, the CMFB diode mirror (M11 to M8) was given more
area at the same W/L. With L = 3 um (M11 4800/3, M8 2400/3) the spread fell to
1.9 mV (1 sigma, estimated from the gate-offset sensitivities), but
``cm_loop`` gave 19.8 deg at ff_cold and 23.5 deg at tt, against the 45 deg of
the specification. With L = 1.5 um the margin was 54.6 deg at ff_cold, but the
gain error at the pins at tt rose from 0.47 % to 1.04 %, outside the 0.5 %
stretch row. These were plain ngspice and ``signoff sim`` runs on scratch
netlists of the cell, on the schematic.

Cause
-----

- The gate area of M11, M8 and M9 is the capacitance of ``dcm``. At a fixed
  W/L it grows as L squared, while the diode's gm stays the same, so the diode
  pole fell below the CM crossover.
- At L = 1.5 um and 40 uA each controlled load has a gds of 9.6 uS against
  4.3 uS for the input device, so it set the stage-1 output resistance.

Fix
---

- L = 1.5 um for the mirror, which keeps the diode pole above the CM crossover.
- A cascode (M44, M45, pfet_01v8_lvt 400/0.5) on each controlled load. Its gate
  ``pcas`` comes from a replica of M11 (M46) at 10 uA and a replica of the
  cascode (M47) below it, both at the current density of the devices they
  copy, so the cascode's source follows ``dcm``. M8 then has the VSD of M11,
  which also keeps the mirror ratio at every corner, and stage 1 gets back its
  output resistance within the 0.39 to 0.73 V between ``vdd`` and the stage-1
  outputs.
- The cascode removed the VSD difference between M8 and M11 that the fixed-load
  width had been trimmed against, and the set point moved by +16 to +18 mV at
  every corner. The fixed loads were widened from 107.7 um to 124 um.

With the cascode the gain error is 0.44 % at tt and the CM margin 52.3 deg at
ff_cold (``signoff sim signoff/tapvane.toml closed_loop cm_loop --samples 0``,
schematic).
