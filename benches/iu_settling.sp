Tapvane trim DAC after the supply ramp: unit current error at each decision of the search
.param ramp=1u
.csparam ramp={ramp}
.csparam tstop=40u
.csparam tfinal=38u
.csparam rload=1146

* SUPPLY AND REFERENCES
* As in the channel benches, everything ramps up in 1 us from zero.
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vreference vcm 0 pwl(0 0 {ramp} 0.9)
ireference iref 0 pwl(0 0 {ramp} 10u)

* BIAS, REFERENCE AND DAC
xbias vdd 0 iref ib_ota ib_ref ib_cmp bias
xref vdd 0 vcm ib_ref iu drive drive dac_ref
xdac vdd 0 iu d0 d1 d2 d3 d4 d5 half sump sumn trim_dac

* MID-CODE, HALF UNIT ON
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 pwl(0 0 {ramp} {vdd})
vhalf half 0 pwl(0 0 {ramp} {vdd})

* SUMMING NODES AT VCM
vsump sump 0 pwl(0 0 {ramp} 0.9)
vsumn sumn 0 pwl(0 0 {ramp} 0.9)

.control
set num_threads=1
save v(iu) i(vsump) i(vsumn)
tran 5n $&tstop 0 20n

let tend = time[length(time) - 1]
if tend < tstop*0.999
  echo "iu_settling: run stopped at $&tend s"
  quit 1
end

* FINAL VALUES
* The last 2 us give the final unit current. The run is refused when iu
* still moves there, because every error below is taken against it.
let total = i(vsump) + i(vsumn)
let iu_final = -1
meas tran iu_final avg v(iu) from=$&tfinal to=$&tstop
let total_final = -1
meas tran total_final avg total from=$&tfinal to=$&tstop
let iu_early = -1
meas tran iu_early find v(iu) at=$&tfinal
if total_final < 63.5*50n or total_final > 63.5*2u
  echo "iu_settling: no unit current at the end of the run"
  quit 1
end
if abs(iu_early - iu_final) > 1m
  echo "iu_settling: iu still moves at the end of the run"
  quit 1
end

* SETTLING OF IU
* iu starts at the supply, so the last time it leaves the 10 mV window is
* the settling time. A run that never enters the window was refused above.
let iu_error = abs(v(iu) - iu_final)
let settled = -1
meas tran settled when iu_error=10m fall=last
if settled < 0
  echo "iu_settling: iu never came within 10 mV"
  quit 1
end
let iu_settle_us = settled*1e6
echo "iu_settle_us = $&iu_settle_us"

* ERROR AT EACH DECISION
* The latch decides on the falling clock edges at 12 us to 17 us, for bits
* 5 down to 0. The trial with the most net units at bit b is code 64 - 2^b
* with the half unit on, 64.5 - 2^(b+1) units, and the error of that trial
* is its share of the unit current error, referred to the input through Rin
* and the mixer (rload).
let unit_final = total_final/63.5
let worst_mv = 0
let bit = 5
let decision = 12u
while bit >= 0
  let now_total = -1
  meas tran now_total find total at=$&decision
  if now_total < 0
    echo "iu_settling: no current at $&decision s"
    quit 1
  end
  let units = 64.5 - 2^(bit + 1)
  let error_mv = units*abs(now_total - total_final)/63.5*rload*1e3
  let relative = (now_total - total_final)/total_final
  echo "bit $&bit at $&decision s: relative error $&relative, $&error_mv mV"
  if error_mv > worst_mv
    let worst_mv = error_mv
  end
  if bit = 5
    let msb_mv = error_mv
  end
  let bit = bit - 1
  let decision = decision + 1u
end
let iu_na = unit_final*1e9
echo "iu_na = $&iu_na"
echo "msb_error_mv = $&msb_mv"
echo "decision_error_mv = $&worst_mv"
quit 0
.endc
.end
