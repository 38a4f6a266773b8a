Tapvane supply current with the trim idle: code held, preamp off, clock running
.include $ROOT/design/tapvane.spice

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

* CODE HELD AT MID-CODE
vd5 d5 0 {vdd}
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vhalf half 0 0
ven en 0 0

* GAIN OF 10
vg0 g0 0 0
vg1 g1 0 0

* CLOCK
vclock clocksource 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclock clocksource clk 100

xchannel vdd vss inp inn outp outn vcm iref clk d0 d1 d2 d3 d4 d5 half en g0 g1 q tapvane
bcommon common 0 v = (v(outp) + v(outn)) / 2

* LOADS
cloadp outp vcm 1p
cloadn outn vcm 1p
rloadp outp vcm 10k
rloadn outn vcm 10k

.control
set num_threads=1
save vsupply#branch common
tran 5n 10u 0 20n

* The average is taken over whole clock periods after the start-up, because
* a failed operating point would silently start the transient elsewhere.
let idd = 1
meas tran idd avg i(vsupply) from=6u to=10u
if idd > 0
  echo "error: no supply current measured"
  quit 1
end
let idd_ma = -1e3 * idd
let cm_mv = 0
meas tran cm_mv avg v(common) from=6u to=10u
let cm_mv = 1e3 * (cm_mv - 0.9)
echo "idd_ma = $&idd_ma"
echo "cm_error_mv = $&cm_mv"
.endc
.end
