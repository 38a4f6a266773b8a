* Tapvane third harmonic at 1 Vpp differential output and 1 MHz

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Iref iref 0 10u
Xbias vdd 0 iref ib_ota ib_ref ib_cmp bias

* AMPLIFIER
Xota vdd 0 sumn sump outp outn outp outn vcm ib_ota ota_core
Xfb inp inn sump sumn outp outn feedback

* MIXER SOURCE
* The mixer is one differential source split evenly about vcm, with 50 Ohm per side.
Esp srcp vcm srcd 0 0.5
Esn srcn vcm srcd 0 -0.5
Rsp srcp inp 50
Rsn srcn inn 50

* LOADS
Cloadp outp vcm 1p
Cloadn outn vcm 1p
Rloadp outp vcm 10k
Rloadn outn vcm 10k
* The DAC outputs and the preamp inputs are present in the channel only, so
* their capacitance is placed here. The preamp's is 0.21 pF at 1 MHz.
Cdacp sump 0 40f
Cdacn sumn 0 40f
Cprep outp 0 210f
Cpren outn 0 210f
* The sine starts at zero amplitude, so a failed gain measurement leaves no fundamental.
Vsd srcd 0 dc 0 ac 1 sin(0 0 1meg)

.control
set num_threads=1

* SOURCE AMPLITUDE
ac lin 1 1meg 1meg
let gain = mag(v(outp) - v(outn))
let amplitude = 0.5/gain
alter @Vsd[sin] = [ 0 $&amplitude 1meg ]
echo "source amplitude $&amplitude V for gain $&gain"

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
