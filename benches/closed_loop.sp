* Tapvane closed-loop gain and bandwidth from the mixer source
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
Vsp srcp vcm dc 0 ac 0.5
Vsn srcn vcm dc 0 ac -0.5
Rsp srcp inp 50
Rsn srcn inn 50

.control
set num_threads=1
if (gain <> 5) & (gain <> 10) & (gain <> 20)
  echo "closed_loop: gain $&gain is not one of 5, 10 and 20"
  quit 1
end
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
let error_pct = abs(low_pins/gain - 1)*100
let error_db = 20*log10(low_pins/gain)

* A dead OTA still passes the input through the resistors at a small gain,
* which would give a wide but meaningless bandwidth. A gain pin that did not
* reach its switch gives another gain.
if error_pct > 10
  echo "closed_loop: gain at the pins is not within 10% of $&gain"
  quit 1
end
echo "bw_mhz = $&bw"
echo "gain_pins = $&low_pins"
echo "gain_src = $&low_source"
echo "gain_err_pct = $&error_pct"
echo "gain_err_db = $&error_db"

* PLOT DATA
let gain_db = db(gain_from_source)
set wr_singlescale
set wr_vecnames
wrdata closed_loop.dat gain_db
.endc
.end
