* The deck must define .param vdd and .param gain, supply vdd, vcm and iref,
* drive inp and inn from the mixer's 50 Ohm a side, and join drainp to outp
* and drainn to outn or put its loop probes between them.
.csparam gain={gain}
.include $ROOT/design/tapvane.spice

* BIAS AND AMPLIFIER
xbias vdd 0 iref ib_ota ib_ref ib_cmp bias
xamplifier vdd 0 inp inn sump sumn drainp drainn outp outn vcm ib_ota g0 g1 amplifier

* GAIN PINS
* g1 g0: 00 is a gain of 10, 01 is 20, 10 is 5. The pins are driven from
* the rails through 100 Ohm, as the trim logic's outputs would be.
vgainsource0 gainsource0 0 {gain > 15 ? vdd : 0}
vgainsource1 gainsource1 0 {gain < 7.5 ? vdd : 0}
rgain0 gainsource0 g0 100
rgain1 gainsource1 g1 100

* NEXT STAGES
* The DAC outputs on the summing nodes and the preamp inputs on the outputs,
* whose capacitance is 0.21 pF at 1 MHz.
cdacp sump 0 40f
cdacn sumn 0 40f
cprep outp 0 210f
cpren outn 0 210f

* LOADS
cloadp outp vcm 1p
cloadn outn vcm 1p
rloadp outp vcm 10k
rloadn outn vcm 10k
