* Ideal bias bank and a square-law stand-in for the kit's nfet_01v8
* The stand-in carries W/L x 10 uA/V2 x (VGS - 0.4 V)^2 and has no output
* conductance, so the tail copies the diode by its width ratio exactly.

.subckt bias vdd vss iref ib_ota ib_ref ib_cmp iota=40u
riref vdd iref 10k
iota vdd ib_ota {iota}
iref vdd ib_ref 10u
icmp vdd ib_cmp 10u
.ends bias

.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
bchannel d s i = {W/L*10u}*(v(g,s) - 0.4)*(v(g,s) - 0.4)*u(v(g,s) - 0.4)
.ends
