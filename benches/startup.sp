Tapvane start-up from a supply ramp: output common mode against vcm
.param ramp=1u
.csparam ramp={ramp}

* SUPPLY AND REFERENCES
* The references come up with the supply, as they would from the chip's
* own bias generator.
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vground vss 0 0
vreference vcm 0 pwl(0 0 {ramp} 0.9)
ireference iref 0 pwl(0 0 {ramp} 10u)

.include $ROOT/design/tapvane.spice

* MIXER
vmixerp mixerp 0 pwl(0 0 {ramp} 0.9)
vmixern mixern 0 pwl(0 0 {ramp} 0.9)
rmixerp mixerp inp 50
rmixern mixern inn 50

* CODE HELD AT MID-CODE, PREAMP OFF, CLOCK LOW, GAIN OF 10
rd5 d5 vdd 100
rd4 d4 vss 100
rd3 d3 vss 100
rd2 d2 vss 100
rd1 d1 vss 100
rd0 d0 vss 100
rhalf half vss 100
ren en vss 100
rclk clk vss 100
rg0 g0 vss 100
rg1 g1 vss 100

xchannel vdd vss inp inn outp outn vcm iref clk d0 d1 d2 d3 d4 d5 half en g0 g1 q tapvane

* LOADS
cloadp outp vcm 1p
cloadn outn vcm 1p
rloadp outp vcm 10k
rloadn outn vcm 10k

* COMMON-MODE ERROR
berror error 0 v = abs((v(outp) + v(outn)) / 2 - v(vcm))

.control
set num_threads=1
save error outp outn vcm
tran 2n 8u 0 10n uic

let final = 1
meas tran final find v(error) at=8u
if final > 15m
  echo "error: output common mode not settled at the end"
  quit 1
end
* An output that never leaves the window has no falling crossing and has
* settled at the end of the ramp.
let peak = -1
meas tran peak max v(error) from=0 to=8u
let last = -1
meas tran last when v(error)=15m fall=last
if (last < 0) & (peak >= 0) & (peak < 15m)
  let last = 0
end
if last < 0
  echo "error: no settling crossing"
  quit 1
end
let settle_us = 1e6 * (last - ramp)
if settle_us < 0
  let settle_us = 0
end
echo "settle_us = $&settle_us"
.endc
.end
