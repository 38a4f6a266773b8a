* Ideal bias, OTA, feedback network and amplifier with known values
* The OTA has a single pole and drives each output through rout. Its output
* common mode is vcm + shift + linear vd + square vd^2, where vd is the
* differential output before rout.

.subckt bias vdd vss iref ib_ota ib_ref ib_cmp
riref iref vdd 10k
iota vdd ib_ota 10u
iref vdd ib_ref 10u
icmp vdd ib_cmp 10u
.ends bias

.subckt ota_core vdd vss inp inn outp outn sensep sensen vcm ib lowgain_n
+ a0=1000 pole=50k rout=200 shift=0 linear=0 square=0

* GAIN AND POLE
gdrive vss internal inp inn 1m
rinternal internal vss {a0/1m}
cinternal internal vss {1m/(6.283185307*pole*a0)}

* OUTPUTS
bdrivep drivep vss v = v(vcm) + {shift} + {linear}*v(internal) + {square}*v(internal)^2 + v(internal)/2
bdriven driven vss v = v(vcm) + {shift} + {linear}*v(internal) + {square}*v(internal)^2 - v(internal)/2
routp drivep outp {rout}
routn driven outn {rout}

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
