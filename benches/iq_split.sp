Tapvane I/Q reference splitter: output ratio and headroom into the channels' bias diodes

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vground vss 0 0
ireference iref 0 10u

* SPLITTER INTO BOTH CHANNELS' BIAS CELLS
* Each output sinks its current from the bias cell's own diode, as in the pair.
xsplit vdd vss iref iref_i iref_q iref_split
vsense_i bias_i iref_i 0
vsense_q bias_q iref_q 0
xbias_i vdd vss bias_i ota_i ref_i cmp_i bias
xbias_q vdd vss bias_q ota_q ref_q cmp_q bias

* BIAS LOADS
* The bias outputs feed the channel's diodes at about these levels.
vota_i ota_i 0 0.6
vota_q ota_q 0 0.6
vref_i ref_i 0 0.6
vref_q ref_q 0 0.6
vcmp_i cmp_i 0 0.6
vcmp_q cmp_q 0 0.6

.control
set num_threads=1
op

* Both currents start at a sentinel, because a failed operating point
* leaves no vectors.
let current_i = -1
let current_q = -1
let current_i = mean(i(vsense_i))
let current_q = mean(i(vsense_q))
if current_i <= 1u or current_q <= 1u
  echo "error: no current from the splitter"
  quit 1
end
let ratio_pct = 100 * (current_i / current_q - 1)
let current_i_ua = 1e6 * current_i
let current_q_ua = 1e6 * current_q

* HEADROOM
* VDS - VDSAT of each output into its channel's diode and of the PMOS copy
* into the fold.
let out_i = @m.xsplit.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xsplit.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let out_q = @m.xsplit.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xsplit.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let copy = abs(@m.xsplit.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsplit.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let out_headroom_mv = 1e3 * min(out_i, out_q)
let copy_headroom_mv = 1e3 * copy
echo "ratio_pct = $&ratio_pct"
echo "current_i_ua = $&current_i_ua"
echo "current_q_ua = $&current_q_ua"
echo "out_headroom_mv = $&out_headroom_mv"
echo "copy_headroom_mv = $&copy_headroom_mv"
.endc
.end
