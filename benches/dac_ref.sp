* dac_ref reference loop by double injection, and the unit current it sets in trim_dac

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Iib vdd ib 10u

* REFERENCE AND DAC
X1 vdd 0 vcm ib iu drive gate dac_ref
X2 vdd 0 iu d0 d1 d2 d3 d4 d5 half iop ion trim_dac

* Code 0 with the half unit at iop, so ion takes 63 units and iop half of one.
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vhalf half 0 0

* summing nodes held at vcm
Vsump iop 0 0.9
Vsumn ion 0 0.9

* LOOP BREAK
* The source runs from the driving node (drive) to the probed node (gate).
vi drive gate dc 0 ac 1
ii 0 gate dc 0 ac 0

.control
set num_threads=1

* UNIT CURRENT
tran 10n 20u
let iop_avg = -1
let ion_avg = -1
meas tran iop_avg avg i(vsump) from=15u to=20u
meas tran ion_avg avg i(vsumn) from=15u to=20u
if iop_avg <= 0 or ion_avg <= 0
  echo "dac_ref: no current measured at iop or ion"
  quit 1
end
let iu_na = (iop_avg + ion_avg)/63.5*1e9
if iu_na < 100 or iu_na > 1000
  echo "dac_ref: unit current out of range"
  quit 1
end
* Step referred to the input through the Rin path at tt, a 1036 Ohm unit and
* its 60 Ohm switch, and the 50 Ohm mixer.
let step_mv = 2*iu_na*1e-9*1146*1e3
echo "iu_na = $&iu_na"
echo "step_mv = $&step_mv"

* INJECTIONS
ac dec 20 10 1g
let vx1 = v(gate)
alter vi ac = 0
alter ii ac = 1
ac dec 20 10 1g
let ix2 = i(vi)
let vx1 = ac1.vx1

* LOOP GAIN
* Middlebrook's double injection, from the probed node in the voltage run
* (vx1) and the current from the driver in the current run (ix2).
if vecmin(mag(vx1)) = 0 or vecmin(mag(ix2)) = 0
  echo "error: an injection left the probed node unmoved"
  quit 1
end
let tv = -(1 + vx1)/vx1
let ti = -ix2/(1 + ix2)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tloop_db = db(tloop)
let tloop_phase = cph(tloop)*180/pi
if tloop_db[0] <= 0
  echo "error: loop gain below 1 at the lowest frequency"
  quit 1
end
if abs(tloop_phase[0]) > 45
  echo "error: loop gain at the lowest frequency is not that of a negative feedback loop"
  quit 1
end

* CROSSING
let ugf = -1
meas ac ugf when tloop_db=0 fall=1
let crossing_phase = 1e3
meas ac crossing_phase find tloop_phase when tloop_db=0 fall=1
if ugf < 0 or crossing_phase = 1e3
  echo "error: loop gain never falls below 1"
  quit 1
end
let pm_deg = 180 + crossing_phase
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
quit 0
.endc
.end
