* Tapvane closed-loop gain and bandwidth from the mixer source

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Iref iref 0 10u
Xbias vdd 0 iref ib_ota ib_ref ib_cmp bias

* AMPLIFIER
Xota vdd 0 sumn sump outp outn outp outn vcm ib_ota ota_core
Xfb inp inn sump sumn outp outn feedback

* MIXER SOURCE
Vsp srcp vcm dc 0 ac 0.5
Vsn srcn vcm dc 0 ac -0.5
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

.control
set num_threads=1
ac dec 40 1k 1g
let vout = v(outp) - v(outn)
let gain_from_source = mag(vout/(v(srcp) - v(srcn)))
let gain_at_pins = mag(vout/(v(inp) - v(inn)))

* ngspice keeps the old value of a failed meas, so each result starts as a sentinel
let low_source = -1
let low_pins = -1
let corner_hz = -1
meas ac low_source find gain_from_source at=10k
meas ac low_pins find gain_at_pins at=10k
if low_source > 0
  let target = low_source/sqrt(2)
  meas ac corner_hz when gain_from_source=target fall=1
end
if (low_source < 0) | (low_pins < 0) | (corner_hz < 0)
  echo "closed_loop: measurement failed"
  quit 1
end
let bw = corner_hz/1e6
let error_pct = abs(low_pins/10 - 1)*100

* A dead OTA still passes the input through the resistors at a small gain,
* which would give a wide but meaningless bandwidth.
if error_pct > 10
  echo "closed_loop: gain at the pins is not within 10% of 10"
  quit 1
end
echo "bw_mhz = $&bw"
echo "gain_pins = $&low_pins"
echo "gain_src = $&low_source"
echo "gain_err_pct = $&error_pct"

* PLOT DATA
let gain_db = db(gain_from_source)
set wr_singlescale
set wr_vecnames
wrdata closed_loop.dat gain_db
.endc
.end
