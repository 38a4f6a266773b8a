Tapvane I/Q reference splitter: OTA gain-bandwidth of I against Q through the splitter and both bias banks

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vcm 0 0.9
ireference iref 0 10u

* SPLITTER AND BIAS BANKS
* Each output sinks its current from its channel's bias diode, as in the pair.
xsplit vdd vss iref iref_i iref_q iref_split
vsense_i bias_i iref_i 0
vsense_q bias_q iref_q 0
xbias_i vdd vss bias_i ota_i ref_i cmp_i bias
xbias_q vdd vss bias_q ota_q ref_q cmp_q bias

* OTHER BIAS LINES
* The trim reference and the preamp take their currents into NMOS diodes at
* about this level.
vref_i ref_i 0 0.6
vref_q ref_q 0 0.6
vcmp_i cmp_i 0 0.6
vcmp_q cmp_q 0 0.6

* OPEN LOOP
* The core as in the ota bench: the inductors close the feedback at DC only,
* and above a few Hz the test signal reaches the core through the summing
* nodes' own source impedance at tt with the DAC outputs' 40 fF. lowgain_n
* is high, as at a gain of 20.
.subckt openloop vdd vcm ib srcp srcn outp outn
xota vdd 0 inp inn outp outn outp outn vcm ib vdd ota_core
lp sumn inp 1e6
ln sump inn 1e6
cp srcp drivep 1
cn srcn driven 1
rdrivep drivep inp 1040
rdriven driven inn 1040
cdacp inp 0 40f
cdacn inn 0 40f
xrinp sumn vcm 0 sky130_fd_pr__res_high_po_5p73 L=17
xrinn sump vcm 0 sky130_fd_pr__res_high_po_5p73 L=17
xrfp1 outp fp1 0 sky130_fd_pr__res_high_po_5p73 L=17
xrfp2 fp1 fp2 0 sky130_fd_pr__res_high_po_5p73 L=17
xrfp3 fp2 fp3 0 sky130_fd_pr__res_high_po_5p73 L=17
xrfp4 fp3 fp4 0 sky130_fd_pr__res_high_po_5p73 L=17
xrfp5 fp4 fp5 0 sky130_fd_pr__res_high_po_5p73 L=17
xrfp6 fp5 fp6 0 sky130_fd_pr__res_high_po_5p73 L=17
xrfp7 fp6 fp7 0 sky130_fd_pr__res_high_po_5p73 L=17
xrfp8 fp7 fp8 0 sky130_fd_pr__res_high_po_5p73 L=17
xrfp9 fp8 fp9 0 sky130_fd_pr__res_high_po_5p73 L=17
xrfp10 fp9 sump 0 sky130_fd_pr__res_high_po_5p73 L=17
xrfn1 outn fn1 0 sky130_fd_pr__res_high_po_5p73 L=17
xrfn2 fn1 fn2 0 sky130_fd_pr__res_high_po_5p73 L=17
xrfn3 fn2 fn3 0 sky130_fd_pr__res_high_po_5p73 L=17
xrfn4 fn3 fn4 0 sky130_fd_pr__res_high_po_5p73 L=17
xrfn5 fn4 fn5 0 sky130_fd_pr__res_high_po_5p73 L=17
xrfn6 fn5 fn6 0 sky130_fd_pr__res_high_po_5p73 L=17
xrfn7 fn6 fn7 0 sky130_fd_pr__res_high_po_5p73 L=17
xrfn8 fn7 fn8 0 sky130_fd_pr__res_high_po_5p73 L=17
xrfn9 fn8 fn9 0 sky130_fd_pr__res_high_po_5p73 L=17
xrfn10 fn9 sumn 0 sky130_fd_pr__res_high_po_5p73 L=17
cloadp outp vcm 1p
cloadn outn vcm 1p
rloadp outp vcm 10k
rloadn outn vcm 10k
.ends openloop

vsourcep srcp vcm dc 0 ac 0.5
vsourcen srcn vcm dc 0 ac -0.5
xopen_i vdd vcm ota_i srcp srcn outp_i outn_i openloop
xopen_q vdd vcm ota_q srcp srcn outp_q outn_q openloop

.control
set num_threads=1
op

* CURRENTS
* Both start at a sentinel, because a failed operating point leaves no
* vectors.
let current_i = -1
let current_q = -1
let current_i = mean(i(vsense_i))
let current_q = mean(i(vsense_q))
if current_i <= 1u or current_q <= 1u
  echo "error: no current from the splitter"
  quit 1
end
let current_pct = 100 * (current_i / current_q - 1)
let current_i_ua = 1e6 * current_i
let current_q_ua = 1e6 * current_q

* HEADROOM
* VDS - VDSAT of each output into its channel's diode.
let out_i = @m.xsplit.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xsplit.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let out_q = @m.xsplit.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xsplit.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let out_headroom_mv = 1e3 * min(out_i, out_q)
echo "current_pct = $&current_pct"
echo "current_i_ua = $&current_i_ua"
echo "current_q_ua = $&current_q_ua"
echo "out_headroom_mv = $&out_headroom_mv"

* GAIN-BANDWIDTH
* |A| f at 1 MHz, on the one-pole slope as in the ota bench. The AC run
* starts a new plot, so the operating-point figures are printed above.
ac dec 20 100k 10meg
let gain_i = mag((v(outp_i) - v(outn_i)) / (v(srcp) - v(srcn)))
let gain_q = mag((v(outp_q) - v(outn_q)) / (v(srcp) - v(srcn)))
foreach channel i q
  let half_$channel = -1
  let one_$channel = -1
  let two_$channel = -1
  meas ac half_$channel find gain_$channel at=500k
  meas ac one_$channel find gain_$channel at=1meg
  meas ac two_$channel find gain_$channel at=2meg
end
if half_i <= 0 or one_i <= 0 or two_i <= 0 or half_q <= 0 or one_q <= 0 or two_q <= 0
  echo "error: the open-loop gain about 1 MHz was not measured"
  quit 1
end
let slope_i = 20 * log10(two_i / half_i) / (2 * log10(2))
let slope_q = 20 * log10(two_q / half_q) / (2 * log10(2))
if slope_i > -18 or slope_i < -22 or slope_q > -18 or slope_q < -22
  echo "error: 1 MHz is not on the one-pole slope ($&slope_i, $&slope_q dB a decade)"
  quit 1
end
let gbw_i_mhz = one_i
let gbw_q_mhz = one_q
let gbw_pct = 100 * (one_i / one_q - 1)

echo "gbw_pct = $&gbw_pct"
echo "gbw_i_mhz = $&gbw_i_mhz"
echo "gbw_q_mhz = $&gbw_q_mhz"
.endc
.end
