Tapvane I/Q pair: crosstalk from I to Q at 1 MHz through the shared sources, codes held
.param gain=20 rsource=50 swing=1 ftone=1meg ttone=5u
.param rsupply=1 rcommon=1k rcurrent=1meg
.csparam ftone={ftone}
.csparam swing={swing}
.csparam tcorrelate_start=6u
.csparam tcorrelate_stop=10u
.csparam tstop=10.05u

.include $ROOT/design/tapvane.spice
.include $ROOT/design/tapvane_iq.spice

* SHARED SOURCES
* Both channels share each source through its impedance, with no
* decoupling: 1 Ohm on the supply, 1 kOhm on the vcm reference and 1 MOhm
* beside the reference current. The shunt is AC-coupled, so the pin still
* draws exactly 10 uA at DC.
vsupply supplysource 0 {vdd}
rsupply supplysource vdd {rsupply}
vground vss 0 0
vreference referencesource 0 0.9
rreference referencesource vcm {rcommon}
ireference iref 0 10u
rcurrent iref shunt {rcurrent}
ccurrent shunt 0 1u

* HELD LOGIC
* Both codes at mid-scale with the half unit off and the preamps off, as
* after done, and the clock running.
vhigh highsource 0 {vdd}
vlow lowsource 0 0
rhigh highsource high 100
rlow lowsource low 100
vclock clocksource 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclock clocksource clk 100

* GAIN PINS
* g1 g0: 00 is a gain of 10, 01 is 20, 10 is 5. 26 dB gives Q the largest
* noise gain.
vpin0 pinsource0 0 {gain > 15 ? vdd : 0}
vpin1 pinsource1 0 {gain < 7.5 ? vdd : 0}
rpin0 pinsource0 g0 100
rpin1 pinsource1 g1 100

* MIXERS
* The mixers set their own common mode at 0.9 V. I's tone gives about
* swing peak to peak at its output and Q's mixer rests.
vmixerp_i mixerp_i 0 dc 0.9 sin(0.9 {swing/4/gain*(1000+rsource)/1000} {ftone} {ttone} 0 0)
vmixern_i mixern_i 0 dc 0.9 sin(0.9 {-swing/4/gain*(1000+rsource)/1000} {ftone} {ttone} 0 0)
vmixerp_q mixerp_q 0 0.9
vmixern_q mixern_q 0 0.9
rmixerp_i mixerp_i inp_i {rsource}
rmixern_i mixern_i inn_i {rsource}
rmixerp_q mixerp_q inp_q {rsource}
rmixern_q mixern_q inn_q {rsource}

* PAIR
xpair vdd vss inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q vcm iref clk
+ low low low low low high low low q_i
+ low low low low low high low low q_q g0 g1 tapvane_iq_channels

* LOADS
cloadp_i outp_i vcm 1p
cloadn_i outn_i vcm 1p
rloadp_i outp_i vcm 10k
rloadn_i outn_i vcm 10k
cloadp_q outp_q vcm 1p
cloadn_q outn_q vcm 1p
rloadp_q outp_q vcm 10k
rloadn_q outn_q vcm 10k

* MEASUREMENT NODES
* Each differential output times the tone's sine and cosine.
bsine_i sine_i 0 v = (v(outp_i) - v(outn_i)) * sin(6.283185307 * {ftone} * (time - {ttone}))
bcosine_i cosine_i 0 v = (v(outp_i) - v(outn_i)) * cos(6.283185307 * {ftone} * (time - {ttone}))
bsine_q sine_q 0 v = (v(outp_q) - v(outn_q)) * sin(6.283185307 * {ftone} * (time - {ttone}))
bcosine_q cosine_q 0 v = (v(outp_q) - v(outn_q)) * cos(6.283185307 * {ftone} * (time - {ttone}))

.control
set num_threads=1
save sine_i cosine_i sine_q cosine_q

* QUIET RUN
* The clock's own kickback reaches Q at 1 MHz as well, so Q is first
* measured with I at rest and that part is taken off the tone run's. The
* seed's mismatch is kept across the reset.
let span = tcorrelate_stop - tcorrelate_start
let unmeasured = 1e3
set tone_swing = "$&swing"
alterparam swing=0
reset
tran 2n $&tstop 0 10n
let tend = time[length(time) - 1]
if tcorrelate_stop > tend or tcorrelate_start >= tcorrelate_stop
  echo "error: the quiet run's window is not inside the run, which ended at $&tend s"
  quit 1
end
foreach part sine_q cosine_q
  let sum_$part = unmeasured
  meas tran sum_$part integ v($part) from=$&tcorrelate_start to=$&tcorrelate_stop
end
if sum_sine_q = unmeasured or sum_cosine_q = unmeasured
  echo "error: no tone measured at Q's output in the quiet run"
  quit 1
end
set quiet_sine = "$&sum_sine_q"
set quiet_cosine = "$&sum_cosine_q"
let clock_mv = 2e3 / span * sqrt(sum_sine_q * sum_sine_q + sum_cosine_q * sum_cosine_q)
set clock_mv = "$&clock_mv"

* TONE RUN
alterparam swing=$tone_swing
reset
tran 2n $&tstop 0 10n

* WINDOWS
* meas clips a window that runs past the end of the run, or returns 0 for
* one wholly outside it, without an error, so every window is checked here.
let tend = time[length(time) - 1]
if tcorrelate_stop > tend
  echo "error: a measurement window runs past the end of the run at $&tend s"
  quit 1
end
if tcorrelate_start >= tcorrelate_stop
  echo "error: a measurement window ends before it starts"
  quit 1
end

* TONE AMPLITUDES
* The correlation over whole periods gives each output's 1 MHz component.
* Each result starts at a sentinel, because a failed meas keeps the old
* value.
let unmeasured = 1e3
foreach part sine_i cosine_i sine_q cosine_q
  let sum_$part = unmeasured
  meas tran sum_$part integ v($part) from=$&tcorrelate_start to=$&tcorrelate_stop
end
if sum_sine_i = unmeasured or sum_cosine_i = unmeasured or sum_sine_q = unmeasured or sum_cosine_q = unmeasured
  echo "error: no tone measured at an output"
  quit 1
end
let span = tcorrelate_stop - tcorrelate_start
let sine_q = sum_sine_q - $quiet_sine
let cosine_q = sum_cosine_q - $quiet_cosine
let amplitude_i = 2 / span * sqrt(sum_sine_i * sum_sine_i + sum_cosine_i * sum_cosine_i)
let amplitude_q = 2 / span * sqrt(sine_q * sine_q + cosine_q * cosine_q)
let swing_i_vpp = 2 * amplitude_i
if abs(swing_i_vpp / $tone_swing - 1) > 0.1
  echo "error: I's output is $&swing_i_vpp Vpp, not within 10% of $tone_swing Vpp"
  quit 1
end

* A Q output at the level of the solver's own error reads -200 dB.
if amplitude_q < 1e-10 * amplitude_i
  let amplitude_q = 1e-10 * amplitude_i
end
let crosstalk_db = 20 * log10(amplitude_q / amplitude_i)

echo "crosstalk_db = $&crosstalk_db"
echo "swing_i_vpp = $&swing_i_vpp"
echo "clock_q_mv = $clock_mv"
.endc
.end
