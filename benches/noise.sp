* Tapvane input-referred noise at 1 MHz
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

Vsd srcd 0 dc 0 ac 1

.control
set num_threads=1
if (gain <> 5) & (gain <> 10) & (gain <> 20)
  echo "noise: gain $&gain is not one of 5, 10 and 20"
  quit 1
end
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
