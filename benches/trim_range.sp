Tapvane trim range: the channel's output at the DAC's end codes
.include $ROOT/design/tapvane.spice
.csparam high={vdd}

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vcm 0 0.9
ireference iref 0 10u

* MIXER
vmixerp mixerp 0 0.9
vmixern mixern 0 0.9
rmixerp mixerp inp 50
rmixern mixern inn 50

* CODE, PREAMP OFF, CLOCK LOW, GAIN OF 10
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vhalf half 0 0
ven en 0 0
vclk clk 0 0
vg0 g0 0 0
vg1 g1 0 0

xchannel vdd vss inp inn outp outn vcm iref clk d0 d1 d2 d3 d4 d5 half en g0 g1 q tapvane

* LOADS
cloadp outp vcm 1p
cloadn outn vcm 1p
rloadp outp vcm 10k
rloadn outn vcm 10k

.control
set num_threads=1

* Each op opens a new plot, so the results are kept as variables.
save outp outn


* GAIN FROM THE SOURCE AT MID-CODE
alter vd5 dc = high
alter vmixerp dc = 0.9025
alter vmixern dc = 0.8975
op
let difference = v(outp) - v(outn)
set plus = "$&difference"
alter vmixerp dc = 0.8975
alter vmixern dc = 0.9025
op
let difference = v(outp) - v(outn)
set minus = "$&difference"
let gain = ($plus - $minus) / 10m
set gain = "$&gain"
alter vmixerp dc = 0.9
alter vmixern dc = 0.9

* BALANCE
* Code 31 with the half unit off and code 32 with it on are half a unit
* either side of zero net trim.
alter vd0 dc = high
alter vd1 dc = high
alter vd2 dc = high
alter vd3 dc = high
alter vd4 dc = high
alter vd5 dc = 0
op
let difference = v(outp) - v(outn)
set low_side = "$&difference"
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = high
alter vhalf dc = high
op
let difference = v(outp) - v(outn)
set high_side = "$&difference"
let balance = ($low_side + $high_side) / 2
set balance = "$&balance"
alter vhalf dc = 0

* END CODES, HALF UNIT OFF
alter vd0 dc = high
alter vd1 dc = high
alter vd2 dc = high
alter vd3 dc = high
alter vd4 dc = high
op
let difference = v(outp) - v(outn)
set top = "$&difference"
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = 0
op
let difference = v(outp) - v(outn)
set bottom = "$&difference"

* RANGE AT THE SOURCE
* Code 63 steers every unit to iop, which raises outn and cancels a positive
* offset at the input.
let positive_mv = 1e3 * ($balance - $top) / $gain
let negative_mv = 1e3 * ($bottom - $balance) / $gain
let range_mv = positive_mv
if negative_mv < range_mv
  let range_mv = negative_mv
end
let step_mv = (positive_mv + negative_mv) / 63
echo "gain_src = $gain"
echo "positive_mv = $&positive_mv"
echo "negative_mv = $&negative_mv"
echo "step_mv = $&step_mv"
echo "range_mv = $&range_mv"
.endc
.end
