* Ideal bias, two-pole OTA and feedback network for the loop benches
* The differential and common-mode paths each have a first stage of gm into
* R and C, and share the output stage, which drives each output with a
* current into rp and cp. With Z the output's own rp and cp in parallel with
* the bench's loads and feedback, the differential loop gain is
* gm1 ra gm2 Z/(1 + s ra ca) and the common-mode one gmc1 rac gmc2 Z/(1 + s rac cac).

.subckt bias vdd vss iref ib_ota ib_ref ib_cmp
riref iref vdd 10k
iota vdd ib_ota 10u
iref vdd ib_ref 10u
icmp vdd ib_cmp 10u
.ends bias

.subckt ota_core vdd vss inp inn outp outn sensep sensen vcm ib lowgain_n
+ gm1=1m ra=100k ca=159.155p gm2=0.4m gmc1=0.5m rac=100k cac=159.155p gmc2=0.4m rp=5k cp=61p

* DIFFERENTIAL FIRST STAGE
gdifference difference vss sensep sensen {gm1}
rdifference difference vss {ra}
cdifference difference vss {ca}

* COMMON-MODE FIRST STAGE
gcommonp common vss sensep vcm {gmc1/2}
gcommonn common vss sensen vcm {gmc1/2}
rcommon common vss {rac}
ccommon common vss {cac}

* OUTPUT STAGE
gdrivep vss outp difference vss {gm2/2}
gdriven outn vss difference vss {gm2/2}
gcommonoutp vss outp common vss {gmc2}
gcommonoutn vss outn common vss {gmc2}
rpp outp vcm {rp}
rpn outn vcm {rp}
cpp outp vcm {cp}
cpn outn vcm {cp}

* BIAS INPUT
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
