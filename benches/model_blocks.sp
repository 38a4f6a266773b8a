* Tapvane blocks for the real-number model: forward path, resistors, trim, preamp, common mode

* SUPPLIES AND REFERENCES
* Each fixture has its own supply and bias bank, so its current can be read
* alone. The lone bank gives the share that the channel's one bank adds.
vcommon vcm 0 0.9
vsupplyz vddz 0 {vdd}
irefz irefz 0 10u
xbiasz vddz 0 irefz zota zref zcmp bias

* OTA FORWARD PATH
* The core sees its own feedback cell on each side. At DC the input cell is
* the channel's loop, with Rf from the output and Rin from vcm, so the common
* mode settles as in the channel. Above a few hertz the inductors open and the
* capacitors pass, so Rf ends at vcm and Rin + Rs at the drive, and the
* summing nodes see the Thevenin source of the real network. At the output,
* the second cell's Rf runs to vcm as it does to the virtual ground. Every
* feedback cell in this deck has its tap at 10 units selected and every core
* has lowgain_n high, as at a gain of 10.
vsupplya vdda 0 {vdd}
irefa irefa 0 10u
xbiasa vdda 0 irefa aota aref acmp bias
xotaa vdda 0 asumn asump aoutp aoutn aoutp aoutn vcm aota vdda ota_core
xfbina vdda 0 ainp ainn asump asumn areturnp areturnn vdda 0 vdda feedback
xfbouta vdda 0 vcm vcm vcm vcm aoutp aoutn vdda 0 vdda feedback
lreturnp aoutp areturnp 1e9
lreturnn aoutn areturnn 1e9
creturnp areturnp vcm 1
creturnn areturnn vcm 1
lsourcep asrcp vcm 1e9
lsourcen asrcn vcm 1e9
vdrivep adrivep vcm dc 0 ac 0.5
vdriven adriven vcm dc 0 ac -0.5
cdrivep adrivep asrcp 1
cdriven adriven asrcn 1
rsourceap asrcp ainp 50
rsourcean asrcn ainn 50
cdacap asump 0 40f
cdacan asumn 0 40f
cloadap aoutp vcm 1p
cloadan aoutn vcm 1p
rloadap aoutp vcm 10k
rloadan aoutn vcm 10k
cpreap aoutp 0 210f
cprean aoutn 0 210f

* FEEDBACK RESISTORS
* 0.1 V across each path about vcm, as in the channel, each with its switch.
xfbr vddr 0 rinp rinn rsump rsumn routp routn vddr 0 vddr feedback
vsupplyr vddr 0 {vdd}
vrinp rinp 0 1.0
vrsumn rsumn 0 0.9
vroutn routn 0 0.8
vrinn rinn 0 0.9
vrsump rsump 0 0.9
vroutp routp 0 0.9

* TRIM
* Code 0 with the half unit at ion (b) and at iop (c). Their sum over 126 is
* the unit and their difference the half unit, with the summing nodes at vcm.
vsupplyb vddb 0 {vdd}
irefb irefb 0 10u
xbiasb vddb 0 irefb bota bref bcmp bias
xrefb vddb 0 vcm bref biu bdrive bdrive dac_ref
xdacb vddb 0 biu 0 0 0 0 0 0 vddb biop bion trim_dac
vbiop biop 0 0.9
vbion bion 0 0.9
vsupplyc vddc 0 {vdd}
irefc irefc 0 10u
xbiasc vddc 0 irefc cota cref ccmp bias
xrefc vddc 0 vcm cref ciu cdrive cdrive dac_ref
xdacc vddc 0 ciu 0 0 0 0 0 0 0 ciop cion trim_dac
vciop ciop 0 0.9
vcion cion 0 0.9

* PREAMP
* Inputs about vcm from one differential source, enabled.
vsupplyd vddd 0 {vdd}
irefd irefd 0 10u
xbiasd vddd 0 irefd dota dref dcmp bias
xpre vddd 0 dinp dinn dout dmirror dcmp vddd comp_preamp
edinp dinp vcm dsource 0 0.5
edinn dinn vcm dsource 0 -0.5
vdsource dsource 0 0

* CLOSED LOOP
* The channel's amplifier from a differential source, for the output common
* mode, its shift and the offset at the pins.
vsupplye vdde 0 {vdd}
irefe irefe 0 10u
xbiase vdde 0 irefe eota eref ecmp bias
xotae vdde 0 esumn esump eoutp eoutn eoutp eoutn vcm eota vdde ota_core
xfbe vdde 0 einp einn esump esumn eoutp eoutn vdde 0 vdde feedback
eesrcp esrcp vcm esource 0 0.5
eesrcn esrcn vcm esource 0 -0.5
vesource esource 0 0
rsourceep esrcp einp 50
rsourceen esrcn einn 50
cdacep esump 0 40f
cdacen esumn 0 40f
rloadep eoutp vcm 10k
rloaden eoutn vcm 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Vectors made before the first analysis live in the const plot and keep
* their values from one operating point to the next.
let index = 0
let level = 0
let preamp_levels = vector(3)
let preamp_out = vector(3)
let source_levels = vector(7)
let closed_output = vector(7)
let closed_common = vector(7)

* OPERATING POINT
op
let idd_bank = -i(vsupplyz)
let idd_amplifier = -i(vsupplye) - idd_bank
let idd_trim = -i(vsupplyc) - idd_bank
let idd_preamp = -i(vsupplyd) - idd_bank
let rin = -0.1/i(vrinp)
let rf = 0.1/i(vroutn)
let trim_b = i(vbion) - i(vbiop)
let trim_c = i(vcion) - i(vciop)
let unit = (trim_b + trim_c)/126
let half_unit = (trim_b - trim_c)/2
if rin <= 0 or rf <= 0 or unit <= 0 or half_unit <= 0 or idd_amplifier <= 0 or idd_trim <= 0 or idd_preamp <= 0
  echo "error: a block has no current or a resistor is not positive"
  quit 1
end
echo "idd_bank_a = $&idd_bank"
echo "rin_ohm = $&rin"
echo "rf_ohm = $&rf"
echo "unit_a = $&unit"
echo "half_unit_a = $&half_unit"
echo "idd_amplifier_a = $&idd_amplifier"
echo "idd_trim_a = $&idd_trim"
echo "idd_preamp_a = $&idd_preamp"

* PREAMP TRIP
* Where the output crosses its mirror node, the latch flips. The crossing is
* found from three operating points within 1 mV, where the preamp is linear.
* A DC sweep would step the whole deck through gmin stepping at every point.
let preamp_levels[0] = -1m
let preamp_levels[1] = 0
let preamp_levels[2] = 1m
let index = 0
while index < 3
  let level = preamp_levels[index]
  alter vdsource dc = $&level
  op
  let preamp_out[index] = v(dout) - v(dmirror)
  let index = index + 1
end
let preamp_slope = (preamp_out[2] - preamp_out[0])/2m
if preamp_slope <= 0
  echo "error: the preamp output does not rise with its input"
  quit 1
end
let trip = -preamp_out[1]/preamp_slope
echo "comparator_trip_v = $&trip"
alter vdsource dc = 0

* COMMON MODE, OFFSET AND SWING
* About 0.5 V at the output either way, then far into the rails, then
* 0.25 V either way for the compression.
let source_levels[0] = 0
let source_levels[1] = 0.053
let source_levels[2] = -0.053
let source_levels[3] = 0.3
let source_levels[4] = -0.3
let source_levels[5] = 0.0265
let source_levels[6] = -0.0265
let index = 0
while index < 7
  let level = source_levels[index]
  alter vesource dc = $&level
  op
  let closed_output[index] = v(eoutp) - v(eoutn)
  let closed_common[index] = (v(eoutp) + v(eoutn))/2
  let index = index + 1
end
alter vesource dc = 0
let closed_gain = (closed_output[1] - closed_output[2])/0.106
if closed_gain < 5
  echo "error: the closed loop gives a gain of $&closed_gain"
  quit 1
end
let offset = -closed_output[0]/closed_gain
let shift = ((closed_common[1] + closed_common[2])/2 - closed_common[0])*(0.5/closed_output[1])^2
let setpoint = closed_common[0] - 0.9
let swing = min(closed_output[3], -closed_output[4])
* Gain at 0.5 V and at 0.25 V out, for the third-order term of g1 + g3 x^2.
let gain_quarter = (closed_output[5] - closed_output[6])/0.053
let third = (closed_gain - gain_quarter)/(0.053^2 - 0.0265^2)
let linear = gain_quarter - third*0.0265^2
echo "offset_v = $&offset"
echo "setpoint_v = $&setpoint"
echo "shift_v = $&shift"
echo "swing_v = $&swing"
echo "gain_linear = $&linear"
echo "gain_third_per_v2 = $&third"

* FORWARD PATH
ac dec 40 100 2g
let forward = (v(aoutp) - v(aoutn))/(v(adrivep) - v(adriven))
let forward_real = real(forward)
let forward_imag = imag(forward)
wrdata forward.dat forward_real forward_imag
.endc
.end
