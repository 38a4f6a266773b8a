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

.subckt ota_core vdd vss inp inn outp outn sensep sensen vcm ib
+ dcm=1.2 sourcea=0.8 sourceb=0.8 tailv=0.4
vdcm dcm vss {dcm}
va1 a1 vss {sourcea}
vb1 b1 vss {sourceb}
vta ta vss {tailv}
vtb tb vss {tailv}
rib ib vss 50k
.ends ota_core

.subckt feedback inp inn sump sumn outp outn rin=1k rf=10k
rinp inp sumn {rin}
rinn inn sump {rin}
rfp outp sump {rf}
rfn outn sumn {rf}
.ends feedback
