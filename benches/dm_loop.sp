* Tapvane differential-mode loop gain by double injection
.param gain=10

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Iref iref 0 10u

* AMPLIFIER
.include $ROOT/benches/amplifier.inc

* PROBES
* Each side breaks between the stage-2 drain and the node that carries the
* sense gate, Rf and the loads.
vp drainp outp dc 0 ac 1
ip 0 outp dc 0 ac 0
vn drainn outn dc 0 ac -1
in 0 outn dc 0 ac 0

* MIXER SOURCE
Vsp srcp vcm dc 0
Vsn srcn vcm dc 0
Rsp srcp inp 50
Rsn srcn inn 50

.control
set num_threads=1
if (gain <> 5) & (gain <> 10) & (gain <> 20)
  echo "dm_loop: gain $&gain is not one of 5, 10 and 20"
  quit 1
end

* VOLTAGE INJECTION
ac dec 40 1k 2g
let vx1 = (v(outp) - v(outn))/2

* CURRENT INJECTION
alter vp ac = 0
alter vn ac = 0
alter ip ac = 1
alter in ac = -1
ac dec 40 1k 2g
let ix2 = (i(vp) - i(vn))/2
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

* PLOT DATA
set wr_singlescale
set wr_vecnames
wrdata dm_loop.dat tloop_db tloop_phase
.endc
.end
