* Ideal splitter and bias banks with level-1 devices of known size
* The splitter mirrors its input 1:1 into a diode of W 40 and L 16, and its
* outputs are W wi and wq on that diode's gate. Each bias bank holds its
* input at vdd - 0.9 V and sources four times that current into ib_ota.

.model standin_nmos nmos level=1 vto=0.5 kp=100u lambda=0

.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1
msky130_fd_pr__nfet_01v8 d g s b standin_nmos L={L*1e-6} W={W*1e-6}
.ends sky130_fd_pr__nfet_01v8

.subckt iref_split vdd vss iref iref_i iref_q wi=40 wq=40
vinput vdd iref 0
ffold vdd fold vinput 1
xm3 fold fold vss vss sky130_fd_pr__nfet_01v8 L=16 W=40
xm4 iref_i fold vss vss sky130_fd_pr__nfet_01v8 L=16 W={wi}
xm5 iref_q fold vss vss sky130_fd_pr__nfet_01v8 L=16 W={wq}
.ends iref_split

.subckt bias vdd vss iref ib_ota ib_ref ib_cmp
vdiode vdd diode 0.9
vsense diode iref 0
fota vdd ib_ota vsense 4
rref ib_ref vss 100k
rcmp ib_cmp vss 100k
.ends bias
