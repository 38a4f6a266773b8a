Tapvane I/Q pair: gain and phase of I against Q at 1 MHz and 26 dB, codes held
.param rsource=50
.csparam nominal={20*1000/(1000+rsource)}

.include $ROOT/design/tapvane.spice
.include $ROOT/design/tapvane_iq.spice

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vcm 0 0.9
ireference iref 0 10u

* HELD LOGIC
* Both codes at mid-scale with the half unit off, the preamps off and the
* clock low, as after done. The pins are driven from the rails through
* 100 Ohm, as the logic's outputs would be.
vhigh highsource 0 {vdd}
vlow lowsource 0 0
rhigh highsource high 100
rlow lowsource low 100
rclock lowsource clk 100

* GAIN PINS AT 26 DB
* g1 g0 = 01 is a gain of 20.
rpin0 highsource g0 100
rpin1 lowsource g1 100

* MIXERS
* Each channel is driven on its own from the mixer's 50 Ohm a side, about
* the mixer's own 0.9 V.
vmixerp_i mixerp_i 0 dc 0.9 ac 0.5
vmixern_i mixern_i 0 dc 0.9 ac -0.5
vmixerp_q mixerp_q 0 dc 0.9 ac 0.5
vmixern_q mixern_q 0 dc 0.9 ac -0.5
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

.control
set num_threads=1
save outp_i outn_i outp_q outn_q mixerp_i mixern_i mixerp_q mixern_q
ac dec 20 100k 10meg

* RESPONSES
* Each channel from its own mixer source. cph keeps the phase continuous.
let response_i = (v(outp_i) - v(outn_i)) / (v(mixerp_i) - v(mixern_i))
let response_q = (v(outp_q) - v(outn_q)) / (v(mixerp_q) - v(mixern_q))
let magnitude_i = mag(response_i)
let magnitude_q = mag(response_q)
let ratio = mag(response_i / response_q)
let difference = cph(response_i / response_q)

* Each result starts at a sentinel, because a failed meas keeps the old
* value.
let gain_i = -1
let gain_q = -1
let amplitude_ratio = -1
let phase_error = 1e3
meas ac gain_i find magnitude_i at=1meg
meas ac gain_q find magnitude_q at=1meg
meas ac amplitude_ratio find ratio at=1meg
meas ac phase_error find difference at=1meg
if gain_i <= 0 or gain_q <= 0 or amplitude_ratio <= 0 or abs(phase_error) > 3.2
  echo "error: a response at 1 MHz was not measured"
  quit 1
end
if abs(gain_i / nominal - 1) > 0.1 or abs(gain_q / nominal - 1) > 0.1
  echo "error: a channel's gain at 1 MHz is not within 10% of $&nominal ($&gain_i, $&gain_q)"
  quit 1
end

* MATCH AND IMAGE REJECTION
let gain_diff_db = 20 * log10(amplitude_ratio)
let phase_diff_deg = 180 / pi * phase_error
let cross = 2 * amplitude_ratio * cos(phase_error)
let square = amplitude_ratio * amplitude_ratio
let image = 1 - cross + square

* An exact match, as at a corner without mismatch, leaves no image term at
* all, so the term is floored at 1e-12 and the rejection reads 120 dB.
if image < 1e-12
  let image = 1e-12
end
let irr_db = 10 * log10((1 + cross + square) / image)

echo "gain_diff_db = $&gain_diff_db"
echo "phase_diff_deg = $&phase_diff_deg"
echo "irr_db = $&irr_db"
echo "gain_i_1meg = $&gain_i"
echo "gain_q_1meg = $&gain_q"
.endc
.end
