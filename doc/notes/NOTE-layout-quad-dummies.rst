Input-quad dummies on the tail net
==================================

The first drawing of the input quad had one dummy finger at each end of
each row, inside the same diffusion, with its gate, drain and source on
``tail``. ``signoff extract signoff/ota_core.toml ota_core`` reported two
nfet_01v8_lvt devices more in the layout than in the schematic.

Cause
-----

LVS drops a dummy only when all four terminals are on one net. A dummy that
shares the quad's end column has its source on ``tail`` but its bulk on
``vss``, so it stays in the netlist as an extra device.

Fix
---

The quad's dummies are separate two-finger devices beside each row, with
gate, drain, source and bulk on ``vss``. Devices whose source is a supply
keep their dummies in the same diffusion, tied to the source. The match then
passed.

The dummies later added at the ends of the M44 and M45 arrays have gate,
drain and source on ``cp`` or ``cn`` and their bulk on ``vdd``, and the LVS
of ``signoff run signoff/ota_core.toml`` drops them as well and matches. So
three terminals on one net are enough there, and the rule above is the
case we met first, not the only one.
