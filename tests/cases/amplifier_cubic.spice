* Open-loop amplifier with known harmonics for the hd3 bench
* The feedback network has no Rf, so the OTA's inputs follow the pins, and
* the differential output is g x + c2 x^2 + c3 x^3 of the input x. At an
* input amplitude a the fundamental is g a + 3 c3 a^3/4 and the third
* harmonic c3 a^3/4.

.subckt bias vdd vss iref ib_ota ib_ref ib_cmp
riref iref vdd 10k
iota vdd ib_ota 10u
iref vdd ib_ref 10u
icmp vdd ib_cmp 10u
.ends bias

.subckt ota_core vdd vss inp inn outp outn sensep sensen vcm ib lowgain_n
+ g=10 c2=0 c3=40

* TRANSFER
bdifference difference vss v = {g}*(v(inp) - v(inn)) + {c2}*(v(inp) - v(inn))*(v(inp) - v(inn))
+ + {c3}*(v(inp) - v(inn))*(v(inp) - v(inn))*(v(inp) - v(inn))
boutp outp vss v = v(vcm) + v(difference)/2
boutn outn vss v = v(vcm) - v(difference)/2

* BIAS INPUT
rib ib vss 50k
.ends ota_core

.subckt feedback vdd vss inp inn sump sumn outp outn g0 g1 rin=1k
rinp inp sumn {rin}
rinn inn sump {rin}
.ends feedback

.subckt amplifier vdd vss inp inn sump sumn drainp drainn outp outn vcm ib g0 g1
xfeedback vdd vss inp inn sump sumn outp outn g0 g1 feedback
xota vdd vss sumn sump drainp drainn outp outn vcm ib vdd ota_core
.ends amplifier
