* Ideal Tapvane channel with a known gain, trim step and comparator
* At a gain of 10 the differential output is gpins (v(inp) - v(inn)) - step net
* + offset, where net = sum (2 dk - 1) 2^k plus half a unit while half is low.
* The step of 2.6952 mV at the output is 0.283 mV at a 50 Ohm source, because
* the pins see Rin/(Rin + Rs) of it. The gain pins g1 g0 scale all but the
* offset by 1 (00), 2 (01) or 0.5 (10 and 11), and the output follows with a
* time constant tau, times slow5, slow10 or slow20 at each gain.

.subckt tapvane vdd vss inp inn outp outn vcm iref clk d0 d1 d2 d3 d4 d5 half en g0 g1 q
+ gpins=10 rin=1k step={0.283m*10*1000/1050} offset=0 common=0 supply=0
+ tau=1n slow5=1 slow10=1 slow20=1

* INPUTS
rinp inp vcm {rin}
rinn inn vcm {rin}
riref iref vdd 10k
isupply vdd vss {supply}

* NET TRIM
bnet net vss v = (2*u(v(d0) - v(vdd)/2) - 1) + 2*(2*u(v(d1) - v(vdd)/2) - 1)
+ + 4*(2*u(v(d2) - v(vdd)/2) - 1) + 8*(2*u(v(d3) - v(vdd)/2) - 1)
+ + 16*(2*u(v(d4) - v(vdd)/2) - 1) + 32*(2*u(v(d5) - v(vdd)/2) - 1)
+ + 0.5 - u(v(half) - v(vdd)/2)

* GAIN
bscale scale vss v = u(v(g1) - v(vdd)/2) ? 0.5 : (u(v(g0) - v(vdd)/2) ? 2 : 1)
bslow slow vss v = u(v(g1) - v(vdd)/2) ? {slow5} : (u(v(g0) - v(vdd)/2) ? {slow20} : {slow10})

* OUTPUTS
btarget target vss v = v(scale)*({gpins}*(v(inp) - v(inn)) - {step}*v(net)) + {offset}
bfollow vss difference i = (v(target) - v(difference))/(1k*v(slow))
cfollow difference vss {tau/1k}
boutp outp vss v = v(vcm) + {common} + v(difference)/2
boutn outn vss v = v(vcm) + {common} - v(difference)/2

* COMPARATOR
* The sign of the output is sampled on the falling clock edge and held for
* a period.
aclock [clk] [clock] standin_clock
asign [%v(difference)] [sign] standin_sign
ainvert clock clock_n standin_invert
alatch sign clock_n null null decision null standin_latch
adrive [decision] [q] standin_drive
.ends tapvane

.model standin_clock adc_bridge in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n
.model standin_sign adc_bridge in_low=0 in_high=0 rise_delay=1n fall_delay=1n
.model standin_invert d_inverter rise_delay=1n fall_delay=1n
.model standin_latch d_dff clk_delay=1n set_delay=1n reset_delay=1n
.model standin_drive dac_bridge out_low=0 out_high=1.8 t_rise=2n t_fall=2n
