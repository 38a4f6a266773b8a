* Tapvane OTA tail current against the reference, through the bias bank and the ib mirror

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Iref iref 0 10u
.include $ROOT/design/tapvane.spice
xbias vdd 0 iref ib_ota ib_ref ib_cmp bias

* CORE MIRROR
* Kit devices of the sizes of ota_core's ib diode M4 and tail M3, with the
* tail drain at its operating level, so that the extracted core's renumbered
* devices are not needed. Keep them equal to the core's.
Vib ib_ota ib 0
Xdiode ib ib 0 0 sky130_fd_pr__nfet_01v8 L=4 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Vtail tail 0 0.35
Xtail tail ib 0 0 sky130_fd_pr__nfet_01v8 L=4 W=205 nf=1 ad=59.45 as=59.45 pd=410.58 ps=410.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1
let bias_pct = 1e9
let core_pct = 1e9
let tail_pct = 1e9
op
let ib = i(Vib)
let itail = -i(Vtail)
if ib > 35u and ib < 45u and itail > 92.5u and itail < 112.5u
  let bias_pct = 100*(ib/40u - 1)
  let core_pct = 100*(itail/(2.5625*ib) - 1)
  let tail_pct = 100*(itail/102.5u - 1)
else
  echo "bias_match: ib $&ib and tail $&itail are not near 40 and 102.5 uA"
  quit 1
end
echo "bias_pct = $&bias_pct"
echo "core_pct = $&core_pct"
echo "tail_pct = $&tail_pct"
.endc
.end
