* Tapvane output common-mode shift at 1 Vpp differential output
.param gain=10

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Iref iref 0 10u

* AMPLIFIER
.include $ROOT/benches/amplifier.inc
Vdrainp drainp outp 0
Vdrainn drainn outn 0

* MIXER SOURCE
* The mixer is one differential source split evenly about vcm, with 50 Ohm per side.
Esp srcp vcm srcd 0 0.5
Esn srcn vcm srcd 0 -0.5
Rsp srcp inp 50
Rsn srcn inn 50
Vsd srcd 0 dc 0

.control
set num_threads=1
if (gain <> 5) & (gain <> 10) & (gain <> 20)
  echo "cm_shift: gain $&gain is not one of 5, 10 and 20"
  quit 1
end
dc Vsd -0.12 0.12 0.5m
let vout = v(outp) - v(outn)
let shift = (v(outp) + v(outn))/2 - 0.9

* ngspice keeps the old value of a failed meas, so each crossing starts as a sentinel
let at_high = -1
let at_zero = -1
let at_low = -1
meas dc at_high when vout=0.5
meas dc at_zero when vout=0
meas dc at_low when vout=-0.5
if (at_high = -1) | (at_zero = -1) | (at_low = -1)
  echo "cm_shift: output did not reach +/-0.5 V"
  quit 1
end
meas dc shift_high find shift at=at_high
meas dc shift_zero find shift at=at_zero
meas dc shift_low find shift at=at_low
let worst = max(abs(shift_high), max(abs(shift_zero), abs(shift_low)))*1000
let setpoint = shift_zero*1000
echo "shift_mv = $&worst"
echo "setpoint_mv = $&setpoint"

* PLOT DATA
set wr_singlescale
set wr_vecnames
wrdata cm_shift.dat vout shift
.endc
.end
