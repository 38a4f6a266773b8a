* Two-pole trim reference and an ideal trim DAC with a known unit
* The reference senses gate with gm1 into ra and ca, and drives drive with
* gm2 into rp and cp, with r2 on gate, so its loop gain is
* gm1 ra gm2 (rp || r2)/((1 + s ra ca)(1 + s (rp || r2) cp)). The DAC sits at
* code 0 with the half unit at iop, so iop takes half a unit and ion 63.

.subckt dac_ref vdd vss vcm ib iu drive gate
+ gm1=1m ra=100k ca=1.59155n gm2=1m rp=10k cp=31.831p r2=10k

* LOOP
gsense first vss gate vss {gm1}
rfirst first vss {ra}
cfirst first vss {ca}
gdrive vss drive first vss {gm2}
rdrive drive vss {rp}
cdrive drive vss {cp}
rgate gate vss {r2}

* OTHER PORTS
rib ib vss 100k
riu iu vss 1meg
.ends dac_ref

.subckt trim_dac vdd vss iu d0 d1 d2 d3 d4 d5 half iop ion unit=270n
iop vdd iop {0.5*unit}
ion vdd ion {63*unit}
.ends trim_dac
