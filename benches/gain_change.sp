Tapvane channel: gain changes after a search at 20 dB, offset and settling at each gain
* CONDITIONS
* The search runs at a gain of 10 with +5.1 mV planted. The code is then held
* and read at 5 and 20, and after a 20 mV step at the source three gain
* changes (20 to 10, 10 to 5, 5 to 20) settle to a signal.
.param offset=5.1m
.param signal=20m
.csparam signal={signal}
.csparam half_vdd={0.5*vdd}

* TIMELINE
* The pins change 0.8 us before a rising clock edge, where the logic takes
* them after done.
.csparam tdone_max=18.7u
.csparam toffset10_start=19.4u
.csparam toffset10_stop=20.4u
.csparam toffset5_start=22.4u
.csparam toffset5_stop=23.4u
.csparam toffset20_start=25.4u
.csparam toffset20_stop=26.4u
.csparam tsettle_window=2.9u
.csparam tfinal=0.4u
.csparam tstop=38.5u

.include $ROOT/benches/channel_setup.inc

* GAIN PINS
* g1 g0: 00 is a gain of 10, 01 is 20, 10 is 5.
vpin0 pinsource0 0 pwl(0 0 23.7u 0 23.71u {vdd} 28.7u {vdd} 28.71u 0 34.7u 0 34.71u {vdd})
vpin1 pinsource1 0 pwl(0 0 20.7u 0 20.71u {vdd} 23.7u {vdd} 23.71u 0 31.7u 0 31.71u {vdd} 34.7u {vdd} 34.71u 0)
rpin0 pinsource0 g0 100
rpin1 pinsource1 g1 100

* MIXER
* The planted offset is split between the sides, and the signal step has
* 10 ns edges.
vmixerp mixerp 0 pwl(0 {0.9+offset/2} 26.7u {0.9+offset/2} 26.71u {0.9+offset/2+signal/2})
vmixern mixern 0 pwl(0 {0.9-offset/2} 26.7u {0.9-offset/2} 26.71u {0.9-offset/2-signal/2})

* MEASUREMENT NODES
bdifference difference 0 v = v(outp) - v(outn)
bcommon common 0 v = (v(outp) + v(outn))/2

.control
set num_threads=1
save difference common gain0 gain1 done
tran 2n $&tstop 0 10n

* SEARCH
let tdone = -1
meas tran tdone when v(done)=0.9 rise=1
if tdone < 0 or tdone > tdone_max
  echo "error: done did not rise before the gain changes"
  quit 1
end

* GAIN CHANGES
* Each change is timed at the logic output that moves. After done, gain1
* rises for 10 to 5, gain0 rises and gain1 falls for 5 to 20, gain0 falls
* for 20 to 10 (the first settling), gain1 rises again for 10 to 5 (the
* second) and both move again for 5 to 20 (the third, from the later edge).
let unmeasured = -1
let to5 = unmeasured
let to20 = unmeasured
let change1 = unmeasured
let change2 = unmeasured
let change3a = unmeasured
let change3b = unmeasured
meas tran to5 when v(gain1)=$&half_vdd rise=1 from=$&tdone
meas tran to20 when v(gain0)=$&half_vdd rise=1 from=$&tdone
meas tran change1 when v(gain0)=$&half_vdd fall=1 from=$&tdone
meas tran change2 when v(gain1)=$&half_vdd rise=2 from=$&tdone
meas tran change3a when v(gain0)=$&half_vdd rise=2 from=$&tdone
meas tran change3b when v(gain1)=$&half_vdd fall=2 from=$&tdone
if to5 < 0 or to20 < 0 or change1 < 0 or change2 < 0 or change3a < 0 or change3b < 0
  echo "error: the logic did not apply every gain change"
  quit 1
end
let change3 = change3a
if change3b > change3a
  let change3 = change3b
end

* Each change must land between the windows around it.
if to5 > toffset5_start or to20 < toffset5_stop or to20 > toffset20_start
  echo "error: a gain change fell inside an offset window"
  quit 1
end
if change1 < toffset20_stop or change2 < change1 + tsettle_window or change3 < change2 + tsettle_window
  echo "error: a gain change fell inside a settling window"
  quit 1
end
let tend = time[length(time) - 1]
if change3 + tsettle_window > tend
  echo "error: the last settling window runs past the end of the run at $&tend s"
  quit 1
end

* SETTLING
* After each change the output must stay within 1% of its final value, the
* mean of the window's last 0.4 us, in difference and in common mode alike.
let changes = vector(3)
let changes[0] = change1
let changes[1] = change2
let changes[2] = change3
let finals = vector(3)
let settle = vector(3)
foreach k 0 1 2
  let start = changes[$k]
  let stop = start + tsettle_window
  let final_start = stop - tfinal
  let final_difference = 1e3
  let final_common = 1e3
  meas tran final_difference avg v(difference) from=$&final_start to=$&stop
  meas tran final_common avg v(common) from=$&final_start to=$&stop
  if final_difference = 1e3 or final_common = 1e3 or abs(final_difference) < 1m
    echo "error: no settled output after gain change $k"
    quit 1
  end
  let finals[$k] = final_difference
  let error_difference = abs(v(difference) - final_difference)/abs(final_difference)
  let error_common = abs(v(common) - final_common)/abs(final_common)
  let error = error_difference*(error_difference ge error_common) + error_common*(error_common gt error_difference)
  let worst = -1
  let at_final = -1
  meas tran worst max error from=$&start to=$&final_start
  meas tran at_final find error at=$&final_start
  if worst < 0 or at_final < 0
    echo "error: no settling error measured after gain change $k"
    quit 1
  end
  if at_final > 0.01
    echo "error: the output is not within 1% at the end of settling window $k"
    quit 1
  end
  let settle[$k] = 0
  if worst > 0.01
    let last = -1
    meas tran last when error=0.01 cross=last from=$&start to=$&final_start
    if last < 0
      echo "error: no settling time found after gain change $k"
      quit 1
    end
    let settle[$k] = last - start
  end
end

* OFFSET AT EACH GAIN
* The gain from the source at each setting is the settled step over the
* signal, less that setting's offset, so the offsets are referred to the
* source with the corner's own Rin.
let offset10 = 1e3
let offset5 = 1e3
let offset20 = 1e3
meas tran offset10 avg v(difference) from=$&toffset10_start to=$&toffset10_stop
meas tran offset5 avg v(difference) from=$&toffset5_start to=$&toffset5_stop
meas tran offset20 avg v(difference) from=$&toffset20_start to=$&toffset20_stop
if offset10 = 1e3 or offset5 = 1e3 or offset20 = 1e3
  echo "error: no output offset measured at one of the gains"
  quit 1
end
let gain10 = (finals[0] - offset10)/signal
let gain5 = (finals[1] - offset5)/signal
let gain20 = (finals[2] - offset20)/signal
if gain5 < 2.5 or gain10 < 5 or gain20 < 10 or gain10 < gain5 or gain20 < gain10
  echo "error: the gains from the source are $&gain5, $&gain10 and $&gain20, not about 5, 10 and 20"
  quit 1
end
let vos10_mv = 1e3*abs(offset10/gain10)
let vos5_mv = 1e3*abs(offset5/gain5)
let vos20_mv = 1e3*abs(offset20/gain20)
let settle_us = 1e6*vecmax(settle)
let settle1_us = 1e6*settle[0]
let settle2_us = 1e6*settle[1]
let settle3_us = 1e6*settle[2]

echo "gain5 = $&gain5"
echo "gain10 = $&gain10"
echo "gain20 = $&gain20"
echo "vos10_mv = $&vos10_mv"
echo "vos5_mv = $&vos5_mv"
echo "vos20_mv = $&vos20_mv"
echo "settle1_us = $&settle1_us"
echo "settle2_us = $&settle2_us"
echo "settle3_us = $&settle3_us"
echo "settle_us = $&settle_us"
.endc
.end
