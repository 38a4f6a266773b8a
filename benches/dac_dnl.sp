Tapvane trim DAC: DNL and INL of iop - ion over every code
.csparam high={vdd}

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vreference vcm 0 0.9
ireference iref 0 10u

* BIAS, REFERENCE AND DAC
xbias vdd 0 iref ib_ota ib_ref ib_cmp bias
xref vdd 0 vcm ib_ref iu drive drive dac_ref
xdac vdd 0 iu d0 d1 d2 d3 d4 d5 half sump sumn trim_dac

* CODE
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vhalf half 0 0

* SUMMING NODES AT VCM
vsump sump 0 0.9
vsumn sumn 0 0.9

.control
set num_threads=1

* Every vector is made here, before the first op, so that it lives in the
* const plot and keeps its value from one op to the next.
let index = 0
let code = 0
let level = 0
let now = 0
let low = 0
let high_state = 0
let top_low = 0
let top_high = 0
let bottom_low = 0
let bottom_high = 0
let previous_low = 0
let previous_high = 0
let lsb_low = 0
let lsb_high = 0
let dnl = 0
let inl = 0
let dnl_lsb = -1
let inl_lsb = -1
let half_sum = 0

* Code 63 runs first and then codes 0 to 63, so that every step is judged
* against the end-point LSB. Each code runs with half low, then half high.
while index <= 64
  let code = index - 1
  if index = 0
    let code = 63
  end

  * BITS
  let level = high*(code - 2*floor(code/2))
  alter vd0 dc = $&level
  let level = high*(floor(code/2) - 2*floor(code/4))
  alter vd1 dc = $&level
  let level = high*(floor(code/4) - 2*floor(code/8))
  alter vd2 dc = $&level
  let level = high*(floor(code/8) - 2*floor(code/16))
  alter vd3 dc = $&level
  let level = high*(floor(code/16) - 2*floor(code/32))
  alter vd4 dc = $&level
  let level = high*floor(code/32)
  alter vd5 dc = $&level

  * HALF LOW
  * The plots are dropped and now is set to 1 A before each op, so an op
  * that leaves no result is caught instead of the last one being read.
  alter vhalf dc = 0
  destroy all
  let now = 1
  op
  let now = i(vsump) - i(vsumn)
  if abs(now) > 1m
    echo "dac_dnl: no operating point at code $&code, half low"
    quit 1
  end
  let low = now

  * HALF HIGH
  alter vhalf dc = $&high
  destroy all
  let now = 1
  op
  let now = i(vsump) - i(vsumn)
  if abs(now) > 1m
    echo "dac_dnl: no operating point at code $&code, half high"
    quit 1
  end
  let high_state = now

  * END POINTS
  if index = 0
    let top_low = low
    let top_high = high_state
  end
  if index = 1
    let bottom_low = low
    let bottom_high = high_state
    let lsb_low = (top_low - bottom_low)/63
    let lsb_high = (top_high - bottom_high)/63
    if lsb_low < 10n or lsb_low > 10u or lsb_high < 10n or lsb_high > 10u
      echo "dac_dnl: step of $&lsb_low A, code 63 must push more current into iop than code 0"
      quit 1
    end
  end

  * DNL AND INL
  if index > 1
    let dnl = abs((low - previous_low)/lsb_low - 1)
    if dnl > dnl_lsb
      let dnl_lsb = dnl
    end
    let dnl = abs((high_state - previous_high)/lsb_high - 1)
    if dnl > dnl_lsb
      let dnl_lsb = dnl
    end
  end
  if index > 0
    let inl = abs((low - bottom_low)/lsb_low - code)
    if inl > inl_lsb
      let inl_lsb = inl
    end
    let inl = abs((high_state - bottom_high)/lsb_high - code)
    if inl > inl_lsb
      let inl_lsb = inl
    end
    let half_sum = half_sum + (low - high_state)/lsb_low
  end
  let previous_low = low
  let previous_high = high_state
  let index = index + 1
end

* RESULTS
* Raising half moves the half unit from iop to ion, which lowers iop - ion
* by half a step.
let half_lsb = half_sum/64
let lsb_na = lsb_low*1e9
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
echo "lsb_na = $&lsb_na"
echo "half_lsb = $&half_lsb"
quit 0
.endc
.end
