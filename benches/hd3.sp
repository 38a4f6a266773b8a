* Tapvane third harmonic at 1 Vpp differential output and 1 MHz
.param gain=10

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Iref iref 0 10u

* AMPLIFIER
.include $ROOT/benches/amplifier.inc
Vdrainp drainp outp 0
Vdrainn drainn outn 0

* MIXER SOURCE
* The mixer is one differential source split evenly about vcm, with 50 Ohm per side.
Esp srcp vcm srcd 0 0.5
Esn srcn vcm srcd 0 -0.5
Rsp srcp inp 50
Rsn srcn inn 50

* The sine starts at zero amplitude, so a failed gain measurement leaves no fundamental.
Vsd srcd 0 dc 0 ac 1 sin(0 0 1meg)

.control
set num_threads=1
if (gain <> 5) & (gain <> 10) & (gain <> 20)
  echo "hd3: gain $&gain is not one of 5, 10 and 20"
  quit 1
end

* SOURCE AMPLITUDE
ac lin 1 1meg 1meg
let response = mag(v(outp) - v(outn))
let amplitude = 0.5/response
alter @Vsd[sin] = [ 0 $&amplitude 1meg ]
echo "source amplitude $&amplitude V for a response of $&response"

* Three periods settle. The swing is taken over the next two, the harmonics
* over the last.
tran 1n 5u 3u 1n
let vout = v(outp) - v(outn)
let swing = vecmax(vout) - vecmin(vout)
echo "vpp_v = $&swing"

* HD3 is judged at 1 Vpp only, so a source amplitude that misses the swing
* must stop the run.
if abs(swing - 1) > 0.05
  echo "hd3: output swing $&swing V is not 1 Vpp"
  quit 1
end

* HARMONICS
* fourier takes the last whole period of 1 MHz on a 1 ns grid. The first
* call stores its table as fourier11, with rows of frequency, magnitude and
* phase.
set nfreqs=4
set fourgridsize=1000
fourier 1meg vout
let fundamental = -1
let third = -1
let fundamental = fourier11[1][1]
let third = fourier11[1][3]
if fundamental <= 0 or third <= 0
  echo "hd3: no harmonics from fourier"
  quit 1
end
let hd3_dbc = db(third/fundamental)
echo "hd3_dbc = $&hd3_dbc"

* PLOT DATA
* A second fourier call over the same period stores its table as
* fourier21, so the judged figures above keep their four harmonics.
set nfreqs=10
fourier 1meg vout
echo "harmonic dbc" > hd3.dat
let harmonic = 1
while harmonic < 10
  let level = db(fourier21[1][harmonic]/fundamental)
  echo "$&harmonic $&level" >> hd3.dat
  let harmonic = harmonic + 1
end
.endc
.end
