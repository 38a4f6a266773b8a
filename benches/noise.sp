* Tapvane input-referred noise at 1 MHz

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
Vsd srcd 0 dc 0 ac 1

.control
set num_threads=1
noise v(outp,outn) Vsd lin 1 1meg 1meg
setplot noise1
let density = inoise_spectrum
if density <= 0
  echo "noise: no input-referred density"
  quit 1
end
let nanovolts = density*1e9
echo "vn_nv = $&nanovolts"
.endc
.end
