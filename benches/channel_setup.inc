* The deck must define .param vdd and drive the mixer nodes mixerp and
* mixern and the gain pins g0 and g1.
.param rsource=50

.include $ROOT/design/tapvane.spice
.include $ROOT/benches/trim_sar.inc

* SUPPLY AND REFERENCES
* The supply and the references ramp up in 1 us and reset is held through
* the ramp, so the trim reference and the DAC bias start from zero as on
* the chip.
vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0
vreference vcm 0 pwl(0 0 1u 0.9)
ireference iref 0 pwl(0 0 1u 10u)

* MIXER SOURCE IMPEDANCE
rmixerp mixerp inp {rsource}
rmixern mixern inn {rsource}

* CLOCK AND RESET
vclock clocksource 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclock clocksource clk 100
vreset resetsource 0 pwl(0 0 3u 0 3.002u {vdd})
rreset resetsource rst_n 100

* CHANNEL
xchannel vdd vss inp inn outp outn vcm iref clk d0 d1 d2 d3 d4 d5 half en gain0 gain1 q tapvane

* LOADS
cloadp outp vcm 1p
cloadn outn vcm 1p
rloadp outp vcm 10k
rloadn outn vcm 10k
