* Tapvane CMFB headroom with the outputs forced to the peaks of 1 Vpp
.param gain=10

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Iref iref 0 10u

* AMPLIFIER
.include $ROOT/benches/amplifier.inc
Vdrainp drainp outp 0
Vdrainn drainn outn 0
Rsp vcm inp 50
Rsn vcm inn 50

* FORCED OUTPUTS
Vop outp 0 1.15
Von outn 0 0.65

* TOP SENSE DEVICE REPLICAS
* The extracted core renumbers its devices, so VDSAT is read from a kit
* device of the same size biased at the top device's own node voltages.
Edrain_a drain_a 0 xamplifier.xota.dcm 0 1
Esource_a source_a 0 xamplifier.xota.a1 0 1
Xreplica_a drain_a outp source_a 0 sky130_fd_pr__nfet_03v3_nvt L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Edrain_b drain_b 0 xamplifier.xota.dcm 0 1
Esource_b source_b 0 xamplifier.xota.b1 0 1
Xreplica_b drain_b outn source_b 0 sky130_fd_pr__nfet_03v3_nvt L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1
if (gain <> 5) & (gain <> 10) & (gain <> 20)
  echo "headroom_op: gain $&gain is not one of 5, 10 and 20"
  quit 1
end

* OUTP AT THE HIGH PEAK
op
let head_high = @m.xreplica_a.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xreplica_a.msky130_fd_pr__nfet_03v3_nvt[vdsat]
let dcm_high = v(xamplifier.xota.dcm)
let tail_high = v(xamplifier.xota.tb)

* OUTN AT THE HIGH PEAK
alter Vop dc = 0.65
alter Von dc = 1.15
op
let head_low = @m.xreplica_b.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xreplica_b.msky130_fd_pr__nfet_03v3_nvt[vdsat]
let dcm_low = v(xamplifier.xota.dcm)
let tail_low = v(xamplifier.xota.ta)

let head_mv = 1000*min(op1.head_high, head_low)
let dcm_v = min(op1.dcm_high, dcm_low)
let tail_v = min(op1.tail_high, tail_low)
echo "head_mv = $&head_mv"
echo "dcm_v = $&dcm_v"
echo "tail_v = $&tail_v"
.endc
.end
