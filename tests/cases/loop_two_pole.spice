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

.subckt ota_core vdd vss inp inn outp outn sensep sensen vcm ib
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

.subckt feedback inp inn sump sumn outp outn rin=1k rf=10k
rinp inp sumn {rin}
rinn inn sump {rin}
rfp outp sump {rf}
rfn outn sumn {rf}
.ends feedback
