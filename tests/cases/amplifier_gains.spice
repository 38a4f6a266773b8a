* Ideal amplifier with a known gain at each setting and an ideal bias bank
* The differential output is scale5, scale10 or scale20 times 5, 10 or 20
* times the pins' voltage, selected by g1 g0 as in the channel.

.subckt amplifier vdd vss inp inn sump sumn drainp drainn outp outn vcm ib g0 g1
+ scale5=1 scale10=1 scale20=1
rinp inp vcm 1k
rinn inn vcm 1k
rsump sump vss 1meg
rsumn sumn vss 1meg
rib ib vss 50k
bgain gain vss v = u(v(g1) - v(vdd)/2) ? 5*{scale5} : (u(v(g0) - v(vdd)/2) ? 20*{scale20} : 10*{scale10})
bdrainp drainp vss v = v(vcm) + v(gain)*(v(inp) - v(inn))/2
bdrainn drainn vss v = v(vcm) - v(gain)*(v(inp) - v(inn))/2
.ends amplifier

.subckt bias vdd vss iref ib_ota ib_ref ib_cmp
riref iref vss 10k
rota ib_ota vss 50k
rref ib_ref vss 50k
rcmp ib_cmp vss 50k
.ends bias
