Tapvane channel: gain changes after a search at 20 dB, offset and settling at each gain
* CONDITIONS
* The search runs at a gain of 10 with +5.1 mV planted, and the code is then
* held. With a 20 mV step at the source, five gain changes settle to the
* signal: the first switch-in of 5 (from 10), 5 to 20, 20 to 10, 10 to 20
* and 20 to 5. The signal is then removed and the offset read at 5 and 20.
.param offset=5.1m
.param signal=20m
.csparam signal={signal}
.csparam half_vdd={0.5*vdd}

* PLATE PRESET
* The switched plates of the 14 dB Miller capacitors are forced to vss
* (plate=0) or vdd (plate=1) through the core's keepers and let go at 5 us,
* after the start-up and before the search. The keepers must bring them back
* to stage 1's level before the first switch-in. An .ic alone does not hold
* them, because the supply is at zero at the operating point and the drain
* junction of the switch pulls a plate preset to vdd below 0.4 V within
* 0.2 us.
.param plate=0
.csparam trelease=5u
eplate platerail 0 vdd 0 {plate}
vrelease releasesource 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
vholdp platerail holdp 0
vholdn platerail holdn 0
splatep holdp xchannel.xamplifier.xota.wp releasesource 0 plate_hold
splaten holdn xchannel.xamplifier.xota.wn releasesource 0 plate_hold
.model plate_hold sw vt={vdd/2} vh=0 ron=10 roff=1e15

* TIMELINE
* The pins change 0.8 us before a rising clock edge, where the logic takes
* them after done, so the gain moves at 21.5, 23.5, 25.5, 27.5, 29.5 and
* 33.5 us. The signal is on from 20.45 to 31.55 us.
.csparam tdone_max=18.7u
.csparam toffset10_start=19.4u
.csparam toffset10_stop=20.4u
.csparam toffset5_start=32.4u
.csparam toffset5_stop=33.4u
.csparam toffset20_start=34.4u
.csparam toffset20_stop=35.4u
.csparam tsettle_window=1.9u
.csparam tfinal=0.4u
.csparam tstop=35.45u

.include $ROOT/benches/channel_setup.inc

* GAIN PINS
* g1 g0: 00 is a gain of 10, 01 is 20, 10 is 5.
vpin0 pinsource0 0 pwl(0 0 22.7u 0 22.71u {vdd} 24.7u {vdd} 24.71u 0 26.7u 0 26.71u {vdd} 28.7u {vdd} 28.71u 0 32.7u 0 32.71u {vdd})
vpin1 pinsource1 0 pwl(0 0 20.7u 0 20.71u {vdd} 22.7u {vdd} 22.71u 0 28.7u 0 28.71u {vdd} 32.7u {vdd} 32.71u 0)
rpin0 pinsource0 g0 100
rpin1 pinsource1 g1 100

* MIXER
* The planted offset is split between the sides, and the signal has 10 ns
* edges.
vmixerp mixerp 0 pwl(0 {0.9+offset/2} 20.45u {0.9+offset/2} 20.46u {0.9+offset/2+signal/2} 31.55u {0.9+offset/2+signal/2} 31.56u {0.9+offset/2})
vmixern mixern 0 pwl(0 {0.9-offset/2} 20.45u {0.9-offset/2} 20.46u {0.9-offset/2-signal/2} 31.55u {0.9-offset/2-signal/2} 31.56u {0.9-offset/2})

* MEASUREMENT NODES
bdifference difference 0 v = v(outp) - v(outn)
bcommon common 0 v = (v(outp) + v(outn))/2

.control
set num_threads=1
save difference common gain0 gain1 done xchannel.xamplifier.xota.wp xchannel.xamplifier.xota.wn vholdp#branch vholdn#branch
tran 2n $&tstop 0 10n

* SEARCH
let tdone = -1
meas tran tdone when v(done)=0.9 rise=1
if tdone < 0 or tdone > tdone_max
  echo "error: done did not rise before the gain changes"
  quit 1
end

* GAIN CHANGES
* Each change is timed at the logic output that moves, the later one where
* both move: gain1 rises for the first 10 to 5, gain1 falls and gain0 rises
* for 5 to 20, gain0 falls for 20 to 10 and rises again for 10 to 20, gain0
* falls and gain1 rises for 20 to 5, and both move again for the untimed
* 5 to 20 before the last offset.
let unmeasured = -1
let rise1a = unmeasured
let fall1a = unmeasured
let rise0a = unmeasured
let fall0a = unmeasured
let rise0b = unmeasured
let fall0b = unmeasured
let rise1b = unmeasured
let rise0c = unmeasured
let fall1b = unmeasured
meas tran rise1a when v(gain1)=$&half_vdd rise=1 from=$&tdone
meas tran fall1a when v(gain1)=$&half_vdd fall=1 from=$&tdone
meas tran rise0a when v(gain0)=$&half_vdd rise=1 from=$&tdone
meas tran fall0a when v(gain0)=$&half_vdd fall=1 from=$&tdone
meas tran rise0b when v(gain0)=$&half_vdd rise=2 from=$&tdone
meas tran fall0b when v(gain0)=$&half_vdd fall=2 from=$&tdone
meas tran rise1b when v(gain1)=$&half_vdd rise=2 from=$&tdone
meas tran rise0c when v(gain0)=$&half_vdd rise=3 from=$&tdone
meas tran fall1b when v(gain1)=$&half_vdd fall=2 from=$&tdone
if rise1a < 0 or fall1a < 0 or rise0a < 0 or fall0a < 0 or rise0b < 0 or fall0b < 0 or rise1b < 0 or rise0c < 0 or fall1b < 0
  echo "error: the logic did not apply every gain change"
  quit 1
end
let changes = vector(5)
let changes[0] = rise1a
let changes[1] = fall1a
if rise0a > fall1a
  let changes[1] = rise0a
end
let changes[2] = fall0a
let changes[3] = rise0b
let changes[4] = fall0b
if rise1b > fall0b
  let changes[4] = rise1b
end
let to20 = rise0c
if fall1b > rise0c
  let to20 = fall1b
end

* WINDOWS
* Each timed change must have its whole settling window to itself, and the
* offsets are read with no signal and no change in their windows.
if changes[0] < toffset10_stop
  echo "error: a gain change fell inside an offset window"
  quit 1
end
let gaps = vector(4)
let gaps[0] = changes[1] - changes[0]
let gaps[1] = changes[2] - changes[1]
let gaps[2] = changes[3] - changes[2]
let gaps[3] = changes[4] - changes[3]
if vecmin(gaps) < tsettle_window
  echo "error: a gain change fell inside a settling window"
  quit 1
end
if changes[4] + tsettle_window > toffset5_start or to20 < toffset5_stop or to20 > toffset20_start
  echo "error: a gain change fell inside an offset window"
  quit 1
end
let tend = time[length(time) - 1]
if toffset20_stop > tend
  echo "error: the last offset window runs past the end of the run at $&tend s"
  quit 1
end

* PLATES AT THE FIRST SWITCH-IN
* The hold must move charge into the capacitors while the core starts. A
* hold that moved none is on a net that is not the plates, and the preset
* never reached them.
let hold_current_p = abs(i(vholdp))
let hold_current_n = abs(i(vholdn))
let hold_charge_p = -1
let hold_charge_n = -1
meas tran hold_charge_p integ hold_current_p from=0 to=$&trelease
meas tran hold_charge_n integ hold_current_n from=0 to=$&trelease
if hold_charge_p < 0.1p or hold_charge_n < 0.1p
  echo "error: the plate hold moved $&hold_charge_p C and $&hold_charge_n C, so it holds no plate of the channel"
  quit 1
end
let hold_charge_p_pc = 1e12*hold_charge_p
let hold_charge_n_pc = 1e12*hold_charge_n
let plate_p_v = 1e3
let plate_n_v = 1e3
let before_first = changes[0] - 10n
meas tran plate_p_v find v(xchannel.xamplifier.xota.wp) at=$&before_first
meas tran plate_n_v find v(xchannel.xamplifier.xota.wn) at=$&before_first
if plate_p_v = 1e3 or plate_n_v = 1e3
  echo "error: no plate voltage before the first switch-in"
  quit 1
end

* SETTLING
* After each change the output must stay within 1% of its final value, the
* mean of the window's last 0.4 us, in difference and in common mode alike.
* A slow tail would pass as a final value, so the final common mode must
* also be within 1% of its level before the changes.
let reference_common = 1e3
meas tran reference_common avg v(common) from=$&toffset10_start to=$&toffset10_stop
if reference_common = 1e3 or reference_common < 0.1
  echo "error: no output common mode before the gain changes"
  quit 1
end
let finals = vector(5)
let settle = vector(5)
foreach k 0 1 2 3 4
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
  if abs(final_common - reference_common) > 0.01*reference_common
    echo "error: the common mode is not within 1% of its level before the changes at the end of settling window $k"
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
* The gain from the source at each setting is its last settled output over
* the signal, less that setting's offset, so the offsets are referred to
* the source with the corner's own Rin.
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
let gain10 = (finals[2] - offset10)/signal
let gain20 = (finals[3] - offset20)/signal
let gain5 = (finals[4] - offset5)/signal
if gain5 < 2.5 or gain10 < 5 or gain20 < 10 or gain10 < gain5 or gain20 < gain10
  echo "error: the gains from the source are $&gain5, $&gain10 and $&gain20, not about 5, 10 and 20"
  quit 1
end
let vos10_mv = 1e3*abs(offset10/gain10)
let vos5_mv = 1e3*abs(offset5/gain5)
let vos20_mv = 1e3*abs(offset20/gain20)
let settle_us = 1e6*vecmax(settle)
let settle_first5_us = 1e6*settle[0]
let settle_5to20_us = 1e6*settle[1]
let settle_20to10_us = 1e6*settle[2]
let settle_10to20_us = 1e6*settle[3]
let settle_20to5_us = 1e6*settle[4]

echo "gain5 = $&gain5"
echo "gain10 = $&gain10"
echo "gain20 = $&gain20"
echo "vos10_mv = $&vos10_mv"
echo "vos5_mv = $&vos5_mv"
echo "vos20_mv = $&vos20_mv"
echo "hold_charge_p_pc = $&hold_charge_p_pc"
echo "hold_charge_n_pc = $&hold_charge_n_pc"
echo "plate_p_v = $&plate_p_v"
echo "plate_n_v = $&plate_n_v"
echo "settle_first5_us = $&settle_first5_us"
echo "settle_5to20_us = $&settle_5to20_us"
echo "settle_20to10_us = $&settle_20to10_us"
echo "settle_10to20_us = $&settle_10to20_us"
echo "settle_20to5_us = $&settle_20to5_us"
echo "settle_us = $&settle_us"
.endc
.end
