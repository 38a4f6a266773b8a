* Single-pole OTA and ideal resistor units with known values
* The OTA's differential gain is a0/(1 + jf/pole) (1 + jf/zero)/(1 + jf/flat)
* before rout on each side. Between zero and flat the gain is level, as a
* Miller Rz leaves it; the defaults put both far above the sweep.

.subckt ota_core vdd vss inp inn outp outn sensep sensen vcm ib lowgain_n a0=1000 pole=50k rout=200 zero=1e14 flat=1e15
gdrive vss internal inp inn 1m
rinternal internal vss {a0/1m}
cinternal internal vss {1m/(6.283185307*pole*a0)}

* ZERO AND POLE
* A zero below a pole, scaled back to unity at DC.
eboost boost vss internal vss {flat/zero}
rseries boost level {1k*(flat/zero - 1)}
cseries boost level {1/(6.283185307*zero*1k*(flat/zero - 1))}
rshunt level vss 1k

bdrivep drivep vss v = v(vcm) + v(level)/2
bdriven driven vss v = v(vcm) - v(level)/2
routp drivep outp {rout}
routn driven outn {rout}
rib ib vss 50k
rlowgain lowgain_n vss 1meg
.ends ota_core

.subckt sky130_fd_pr__res_high_po_5p73 a b body L=17
r a b 1k
.ends sky130_fd_pr__res_high_po_5p73
