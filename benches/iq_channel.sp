Tapvane I/Q pair: both channels calibrating at once from the supply ramp
.param offset_i=15.5m offset_q=-15.5m
.param step=10m tstep=19.9u
.param rsource=50
.csparam tdone_max=18.7u
.csparam tafter_start=18.8u
.csparam tafter_stop=19.8u
.csparam tstep_start=20.6u
.csparam tstep_stop=21.4u
.csparam tstop=21.45u
.csparam step={step}
.csparam tstep={tstep}
.csparam vdd={vdd}

.include $ROOT/design/tapvane.spice
.include $ROOT/design/tapvane_iq.spice

* SUPPLY AND REFERENCES
* The supply and the references ramp up in 1 us and reset is held through
* the ramp, as in the channel's own bench.
vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0
vreference vcm 0 pwl(0 0 1u 0.9)
ireference iref 0 pwl(0 0 1u 10u)

* CLOCK AND RESET
vclock clocksource 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclock clocksource clk 100
vreset resetsource 0 pwl(0 0 3u 0 3.002u {vdd})
rreset resetsource rst_n 100

* GAIN PINS AT 10
vpin0 pinsource0 0 0
vpin1 pinsource1 0 0
rpin0 pinsource0 g0 100
rpin1 pinsource1 g1 100

* MIXERS
* Each channel's planted offset is split between its sides. After the
* search a differential step of the same size reaches both, and the output
* step gives each channel's own gain from the mixer.
vmixerp_i mixerp_i 0 pwl(0 {0.9+offset_i/2} {tstep} {0.9+offset_i/2} {tstep+10n} {0.9+(offset_i+step)/2})
vmixern_i mixern_i 0 pwl(0 {0.9-offset_i/2} {tstep} {0.9-offset_i/2} {tstep+10n} {0.9-(offset_i+step)/2})
vmixerp_q mixerp_q 0 pwl(0 {0.9+offset_q/2} {tstep} {0.9+offset_q/2} {tstep+10n} {0.9+(offset_q+step)/2})
vmixern_q mixern_q 0 pwl(0 {0.9-offset_q/2} {tstep} {0.9-offset_q/2} {tstep+10n} {0.9-(offset_q+step)/2})
rmixerp_i mixerp_i inp_i {rsource}
rmixern_i mixern_i inn_i {rsource}
rmixerp_q mixerp_q inp_q {rsource}
rmixern_q mixern_q inn_q {rsource}

* PAIR
xpair vdd vss inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q vcm iref clk rst_n g0 g1 done tapvane_iq

* LOADS
cloadp_i outp_i vcm 1p
cloadn_i outn_i vcm 1p
rloadp_i outp_i vcm 10k
rloadn_i outn_i vcm 10k
cloadp_q outp_q vcm 1p
cloadn_q outn_q vcm 1p
rloadp_q outp_q vcm 10k
rloadn_q outn_q vcm 10k

bdifference_i difference_i 0 v = v(outp_i) - v(outn_i)
bdifference_q difference_q 0 v = v(outp_q) - v(outn_q)

.control
set num_threads=1
save difference_i difference_q done vsupply#branch
tran 2n $&tstop 0 10n

* WINDOWS
* meas clips a window that runs past the end of the run, or returns 0 for
* one wholly outside it, without an error, so every window is checked here.
let tend = time[length(time) - 1]
if tafter_stop > tend or tstep_stop > tend
  echo "error: a measurement window runs past the end of the run at $&tend s"
  quit 1
end
if tafter_start >= tafter_stop or tstep_start >= tstep_stop or tafter_stop > tstep
  echo "error: a measurement window ends before it starts or overlaps the step"
  quit 1
end

* SEARCH
let tdone = -1
meas tran tdone when v(done)=0.9 rise=1
if tdone < 0
  echo "error: done never rose"
  quit 1
end
if tdone > tdone_max
  echo "error: done rose after the offset window opened"
  quit 1
end
let unmeasured = 1e3
let done_average = unmeasured
meas tran done_average avg v(done) from=$&tafter_start to=$&tafter_stop
if done_average = unmeasured
  echo "error: no level on done"
  quit 1
end
let done_level = done_average / vdd

* SUPPLY CURRENT
* Over one whole clock period after done, with both trims idle.
let idd = 1
meas tran idd avg i(vsupply) from=$&tafter_start to=$&tafter_stop
if idd > 0
  echo "error: no supply current measured"
  quit 1
end
let idd_ma = -1e3 * idd

* OFFSETS AND GAINS
* Each result starts at a level that the output cannot reach, because a
* failed meas keeps the old value.
foreach channel i q
  let after_$channel = unmeasured
  meas tran after_$channel avg v(difference_$channel) from=$&tafter_start to=$&tafter_stop
  let stepped_$channel = unmeasured
  meas tran stepped_$channel avg v(difference_$channel) from=$&tstep_start to=$&tstep_stop
end
if after_i = unmeasured or after_q = unmeasured or stepped_i = unmeasured or stepped_q = unmeasured
  echo "error: no output level measured after the search"
  quit 1
end
let gain_i = (stepped_i - after_i) / step
let gain_q = (stepped_q - after_q) / step
if abs(gain_i / 9.5 - 1) > 0.1 or abs(gain_q / 9.5 - 1) > 0.1
  echo "error: a channel's gain from the mixer is not near 9.5 ($&gain_i, $&gain_q)"
  quit 1
end
let vos_i_mv = 1e3 * abs(after_i / gain_i)
let vos_q_mv = 1e3 * abs(after_q / gain_q)
let done_us = 1e6 * tdone

echo "vos_i_mv = $&vos_i_mv"
echo "vos_q_mv = $&vos_q_mv"
echo "gain_i = $&gain_i"
echo "gain_q = $&gain_q"
echo "done_level = $&done_level"
echo "done_us = $&done_us"
echo "idd_ma = $&idd_ma"
.endc
.end
