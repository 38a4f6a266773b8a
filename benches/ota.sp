* Tapvane OTA core gain-bandwidth on its one-pole slope with its loads

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
* The bias bank's PMOS mirror feeds ib_ota with 40 uA from vdd.
Iib vdd ib 40u

* AMPLIFIER
* lowgain_n high: the core as compensated at gains of 10 and 20.
Xota vdd 0 inp inn outp outn outp outn vcm ib vdd ota_core

* DC LOOP
* The inductors close the feedback at DC only, so the operating point is the
* closed loop's. Above a few Hz the test signal reaches the core through the
* summing nodes' own source impedance at tt, (Rin + Rs) || Rf with the
* switches' Ron = 1040 Ohm, and the DAC outputs' 40 fF.
Lp sumn inp 1e6
Ln sump inn 1e6
Cp srcp drivep 1
Cn srcn driven 1
Rdrivep drivep inp 1040
Rdriven driven inn 1040
Cdacp inp 0 40f
Cdacn inn 0 40f
Vsp srcp vcm dc 0 ac 0.5
Vsn srcn vcm dc 0 ac -0.5

* FEEDBACK NETWORK
* Rin is one res_high_po_5p73 unit and Rf ten in series, the feedback cell at
* a gain of 10 less its switches.
Xrinp sumn vcm 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrinn sump vcm 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrfp1 outp fp1 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrfp2 fp1 fp2 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrfp3 fp2 fp3 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrfp4 fp3 fp4 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrfp5 fp4 fp5 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrfp6 fp5 fp6 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrfp7 fp6 fp7 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrfp8 fp7 fp8 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrfp9 fp8 fp9 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrfp10 fp9 sump 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrfn1 outn fn1 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrfn2 fn1 fn2 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrfn3 fn2 fn3 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrfn4 fn3 fn4 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrfn5 fn4 fn5 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrfn6 fn5 fn6 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrfn7 fn6 fn7 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrfn8 fn7 fn8 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrfn9 fn8 fn9 0 sky130_fd_pr__res_high_po_5p73 L=17
Xrfn10 fn9 sumn 0 sky130_fd_pr__res_high_po_5p73 L=17

* LOADS
Cloadp outp vcm 1p
Cloadn outn vcm 1p
Rloadp outp vcm 10k
Rloadn outn vcm 10k

.control
set num_threads=1
ac dec 40 10k 10g
let gain = (v(outp) - v(outn))/(v(srcp) - v(srcn))
let magnitude = mag(gain)

* ngspice keeps the old value of a failed meas, so each result starts as a sentinel
let low = -1
let low_real = 0
let at_half = -1
let at_one = -1
let at_two = -1
let ugf_hz = -1
meas ac low find magnitude at=10k
meas ac at_half find magnitude at=500k
meas ac at_one find magnitude at=1meg
meas ac at_two find magnitude at=2meg
let low_real = real(gain[0])
if (low < 10) | (low_real <= 0)
  echo "ota: open-loop gain at 10 kHz is $&low with real part $&low_real, not a positive gain above 10"
  quit 1
end
if (at_half <= 0) | (at_one <= 0) | (at_two <= 0)
  echo "ota: the gain about 1 MHz was not measured"
  quit 1
end

* ONE-POLE SLOPE
* |A| f is the gain-bandwidth only where the gain falls at 20 dB a decade, well
* above the dominant pole and below the second pole and the Rz zero.
let slope = 20*log10(at_two/at_half)/(2*log10(2))
if (slope > -18) | (slope < -22) | (low < 10*at_one)
  echo "ota: 1 MHz is not on the one-pole slope ($&slope dB a decade, $&low at 10 kHz against $&at_one at 1 MHz)"
  quit 1
end
let gbw = at_one

* The unity crossing is printed for reference only: past the slope Cc and Rz
* flatten the gain, so it lies above the gain-bandwidth.
meas ac ugf_hz when magnitude=1 fall=1
echo "gbw_mhz = $&gbw"
echo "slope_db_dec = $&slope"
echo "gain_10k = $&low"
if ugf_hz > 0
  let ugf = ugf_hz/1e6
  echo "ugf_mhz = $&ugf"
end
.endc
.end
