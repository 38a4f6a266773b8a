* CONDITIONS
* The unit is the input-referred offset that one Iu cancels at the source,
* Iu (Rin + Rs), at tt. A code step moves two units (about 0.566 mV in the dac_ref
* bench). The unit only sets code_nearest, so code_error is judged at tt
* only, where the unit was taken.
.param unit=0.283m
.param tone=10m ftone=250k
.param gain=10
.csparam tone={tone}
.csparam nominal={gain}
.csparam unit={unit}

* TIMELINE
* Reset is released at 3 us and done rises at 17.5 us. The tone starts after
* the code has been read, and its first whole period after 0.5 us of
* settling is correlated, which is about 13 time constants of the closed
* loop at a gain of 20.
.param ttone=20u
.csparam tsearch_start=5.1u
.csparam twait_start=9.6u
.csparam twait_stop=10.4u
.csparam tdone_max=18.7u
.csparam tafter_start=18.8u
.csparam tafter_stop=19.8u
.csparam tcode=19.5u
.csparam tcorrelate_start=20.5u
.csparam tcorrelate_stop=24.5u
.csparam tstop=24.55u

.include $ROOT/benches/channel_setup.inc

* GAIN PINS
* g1 g0: 00 is a gain of 10, 01 is 20, 10 is 5.
vpin0 pinsource0 0 {gain > 15 ? vdd : 0}
vpin1 pinsource1 0 {gain < 7.5 ? vdd : 0}
rpin0 pinsource0 g0 100
rpin1 pinsource1 g1 100

* MIXER
* The planted offset is split between the sides, and the tone starts after
* the search has finished.
vmixerp mixerp 0 dc {0.9+offset/2} sin({0.9+offset/2} {tone/2} {ftone} {ttone} 0 0)
vmixern mixern 0 dc {0.9-offset/2} sin({0.9-offset/2} {-tone/2} {ftone} {ttone} 0 0)

* MEASUREMENT NODES
bdifference difference 0 v = v(outp) - v(outn)
bproduct product 0 v = (v(outp) - v(outn)) * sin(6.283185307 * {ftone} * (time - {ttone}))
bpins pins 0 v = (v(inp) - v(inn)) * sin(6.283185307 * {ftone} * (time - {ttone}))

.control
set num_threads=1
save difference product pins done d0 d1 d2 d3 d4 d5 en gain0 gain1
* The clock edges set the step through most of the run, so a limit of 20 ns
* leaves every figure within 1e-4 mV of what 10 ns gave.
tran 2n $&tstop 0 20n

* WINDOWS
* meas clips a window that runs past the end of the run, or returns 0 for
* one wholly outside it, without an error, so every window is checked here.
let tend = time[length(time) - 1]
if twait_stop > tend or tafter_stop > tend or tcode > tend or tcorrelate_stop > tend
  echo "error: a measurement window runs past the end of the run at $&tend s"
  quit 1
end
if twait_start >= twait_stop or tafter_start >= tafter_stop or tcorrelate_start >= tcorrelate_stop
  echo "error: a measurement window ends before it starts"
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
  echo "error: done rose too late for the tone"
  quit 1
end
let code = 0
let weight = 1
foreach bit d0 d1 d2 d3 d4 d5
  let level = -1
  meas tran level find v($bit) at=$&tcode
  if level < 0
    echo "error: no level on $bit"
    quit 1
  end
  if level > 0.9
    let code = code + weight
  end
  let weight = weight * 2
end

* GAIN DURING THE SEARCH
* The logic holds a gain of 10 (gain1 gain0 = 00) from the second edge
* after the release until done, whatever the pins. The highest level of
* either line over that stretch shows the gain the search ran at.
let search_stop = tdone - 20n
let search_gain0 = -1
let search_gain1 = -1
meas tran search_gain0 max v(gain0) from=$&tsearch_start to=$&search_stop
meas tran search_gain1 max v(gain1) from=$&tsearch_start to=$&search_stop
if search_gain0 < 0 or search_gain1 < 0
  echo "error: no gain line levels measured during the search"
  quit 1
end
let search_gain_v = search_gain0
if search_gain1 > search_gain0
  let search_gain_v = search_gain1
end

* GAIN FROM THE TONE
* The second period of the tone is correlated with its own sine, so a
* residual DC offset drops out. The summing nodes are a virtual ground, so
* the pins see Rin/(Rin + Rs) of the source, and the gain at the pins over its
* nominal is the tone gain over G Rin/(Rin + Rs) with this corner's own Rin.
let correlation = -1
meas tran correlation integ v(product) from=$&tcorrelate_start to=$&tcorrelate_stop
let at_pins = -1
meas tran at_pins integ v(pins) from=$&tcorrelate_start to=$&tcorrelate_stop
if at_pins <= 0
  echo "error: no tone at the input pins"
  quit 1
end
let gain = 2 * correlation / (tone * (tcorrelate_stop - tcorrelate_start))
let gain_ratio = correlation / at_pins / nominal
if abs(gain_ratio - 1) > 0.03
  echo "error: tone gain $&gain is not within 3% of $&nominal Rin/(Rin + Rs)"
  echo "gain = $&gain"
  echo "gain_ratio = $&gain_ratio"
  quit 1
end

* OFFSET BEFORE AND AFTER TRIM
* During the wait the DAC sits at mid-code with the half unit on, which is
* a net trim of half a unit, which is added back to give the untrimmed
* offset. The wait runs at a gain of 10 whatever the pins, so the output
* there is referred back with the tone gain scaled to 10. A failed meas keeps the old value, so both start at a level that
* the output cannot reach.
let unmeasured = 1e3
let waiting = unmeasured
meas tran waiting avg v(difference) from=$&twait_start to=$&twait_stop
let after = unmeasured
meas tran after avg v(difference) from=$&tafter_start to=$&tafter_stop
if waiting = unmeasured or after = unmeasured
  echo "error: no output offset measured before or after the search"
  quit 1
end
let before_mv = 1e3 * (waiting / (gain * 10 / nominal) + unit / 2)
let after_mv = 1e3 * abs(after / gain)
let nearest = floor((before_mv / (1e3 * unit) + 62.5) / 2 + 0.5)
if nearest > 63
  let nearest = 63
end
if nearest < 0
  let nearest = 0
end
let code_error = abs(code - nearest)
let done_us = tdone * 1e6

echo "gain = $&gain"
echo "gain_ratio = $&gain_ratio"
echo "code = $&code"
echo "code_nearest = $&nearest"
echo "code_error = $&code_error"
echo "done_us = $&done_us"
echo "search_gain_v = $&search_gain_v"
echo "vos_before_mv = $&before_mv"
echo "vos_after_mv = $&after_mv"

* PLOT DATA
let code_now = (v(d0) gt 0.9) + 2*(v(d1) gt 0.9) + 4*(v(d2) gt 0.9) + 8*(v(d3) gt 0.9) + 16*(v(d4) gt 0.9) + 32*(v(d5) gt 0.9)
set wr_singlescale
set wr_vecnames
wrdata channel.dat difference code_now done
.endc
