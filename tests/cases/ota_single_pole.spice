* Single-pole OTA and ideal resistor units with known values
* The OTA's differential gain is a0/(1 + jf/pole) before rout on each side.

.subckt ota_core vdd vss inp inn outp outn sensep sensen vcm ib a0=1000 pole=50k rout=200
gdrive vss internal inp inn 1m
rinternal internal vss {a0/1m}
cinternal internal vss {1m/(6.283185307*pole*a0)}
bdrivep drivep vss v = v(vcm) + v(internal)/2
bdriven driven vss v = v(vcm) - v(internal)/2
routp drivep outp {rout}
routn driven outn {rout}
rib ib vss 50k
.ends ota_core

.subckt sky130_fd_pr__res_high_po_2p85 a b body L=7.52
r a b 1k
.ends sky130_fd_pr__res_high_po_2p85
