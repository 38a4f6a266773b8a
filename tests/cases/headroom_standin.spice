* Ideal bias, feedback and a CMFB stand-in for the headroom bench
* The stand-in holds dcm and the sources of the top sense devices (a1 for
* pair A, b1 for pair B) at fixed voltages, so the replicas in the bench see a
* known VDS. The kit's models are loaded for the replicas.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.subckt bias vdd vss iref ib_ota ib_ref ib_cmp
riref iref vdd 10k
iota vdd ib_ota 10u
iref vdd ib_ref 10u
icmp vdd ib_cmp 10u
.ends bias

.subckt ota_core vdd vss inp inn outp outn sensep sensen vcm ib lowgain_n
+ dcm=1.2 sourcea=0.8 sourceb=0.8 tailv=0.4
vdcm dcm vss {dcm}
va1 a1 vss {sourcea}
vb1 b1 vss {sourceb}
vta ta vss {tailv}
vtb tb vss {tailv}
rib ib vss 50k
.ends ota_core

.subckt feedback vdd vss inp inn sump sumn outp outn g0 g1 rin=1k rf5=5k rf=10k rf20=20k
rinp inp sumn {rin}
rinn inn sump {rin}

* RF FROM THE GAIN PINS
* Rf is rf5 while g1 is high, else rf20 while g0 is high, else rf, as the
* pins g1 g0 select 5, 20 and 10.
bselect conductance vss v = u(v(g1) - v(vdd)/2)/{rf5}
+ + (1 - u(v(g1) - v(vdd)/2))*(u(v(g0) - v(vdd)/2)/{rf20} + (1 - u(v(g0) - v(vdd)/2))/{rf})
bfp outp sump i = v(outp, sump)*v(conductance)
bfn outn sumn i = v(outn, sumn)*v(conductance)
.ends feedback

* The amplifier's drains are its outputs, and its sense gates the nodes that
* carry the feedback.
.subckt amplifier vdd vss inp inn sump sumn drainp drainn outp outn vcm ib g0 g1
xfeedback vdd vss inp inn sump sumn outp outn g0 g1 feedback
xota vdd vss sumn sump drainp drainn outp outn vcm ib vdd ota_core
.ends amplifier
