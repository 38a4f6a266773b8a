* comp_preamp and comp_latch: offset from a slow differential ramp, delay at 5 mV overdrive

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Iib vdd ib 10u
Ven en 0 {vdd}

* CLOCK
* 1 MHz with 2 ns edges through a kit buffer, falling at 0.5 us + k us
Vclk clkin 0 PULSE(0 {vdd} 0 2n 2n 498n 1u)
Xbuf clkin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* INPUTS
* The differential input vd is -5 mV, +5 mV and -5 mV for three periods each to
* time the decision, then ramps from -6 mV at 9.21 us to +6 mV at 129.21 us.
Vinp inps 0 PWL(0 0.8975 3.20u 0.8975 3.21u 0.9025 6.20u 0.9025 6.21u 0.8975 9.20u 0.8975 9.21u 0.897 129.21u 0.903)
Vinn inns 0 PWL(0 0.9025 3.20u 0.9025 3.21u 0.8975 6.20u 0.8975 6.21u 0.9025 9.20u 0.9025 9.21u 0.903 129.21u 0.897)
* amplifier output impedance, estimated
Rsp inps inp 100
Rsn inns inn 100

* COMPARATOR
X1 vdd 0 inp inn out outm ib en comp_preamp
X2 vdd 0 out outm clk q comp_latch
* logic flop input
Cq q 0 2f

.control
set num_threads=1
option trtol=1
save v(clk) v(q) v(vdd)

* DECISION DELAY
* The latch resolves in a few hundred picoseconds, so the delay keeps its own
* short run at the 1 ns step limit that a 1 ns step sets by default.
tran 1n 7u
let supply = v(vdd)[0]
let middle = supply/2
let high = 0.9*supply
let low = 0.1*supply
set middle_text = "$&middle"
set high_text = "$&high"
set low_text = "$&low"
let tclk_set = -1
let tq_set = -1
let tclk_clear = -1
let tq_clear = -1
meas tran tclk_set when v(clk)=$middle_text fall=1 td=3.4u
meas tran tq_set when v(q)=$middle_text rise=1 td=3.4u
meas tran tclk_clear when v(clk)=$middle_text fall=1 td=6.4u
meas tran tq_clear when v(q)=$middle_text fall=1 td=6.4u
if tclk_set < 0 or tq_set < 0 or tclk_clear < 0 or tq_clear < 0
  echo "comparator: no decision at 5 mV overdrive"
  quit 1
end
let delay_set = (tq_set - tclk_set)*1e9
let delay_clear = (tq_clear - tclk_clear)*1e9
if delay_set <= 0 or delay_set > 400 or delay_clear <= 0 or delay_clear > 400
  echo "comparator: decision not within the low half of the clock"
  quit 1
end
let delay_ns = delay_set
if delay_clear > delay_set
  let delay_ns = delay_clear
end
* The ramp's run makes a new plot, so keep the figure as text
set delay_text = "$&delay_ns"

* OFFSET
* q is read at each rising edge, half a period after the falling edge that
* decided it, so the ramp's run may take 10 ns steps between the edges. That
* reads the same offset as 1 ns steps and takes a quarter of their time.
tran 1n 130u 0 10n
linearize v(q)
let edge = 10
let previous = -1
let flips = 0
let offset_mv = 0
while edge <= 129
  let qk = v(q)[edge*1000]
  if qk > $high_text
    let state = 1
  else
    if qk < $low_text
      let state = 0
    else
      echo "comparator: q not at a logic level at $&edge us"
      quit 1
    end
  end
  if edge = 10 and state = 1
    echo "comparator: q high at the start of the ramp, offset below -6 mV"
    quit 1
  end
  if state = 1 and previous = 0
    let flips = flips + 1
    if flips = 1
      let vd_now = -6 + 12*((edge - 0.5)*1e-6 - 9.21e-6)/120e-6
      let offset_mv = vd_now - 0.05
    end
  end
  let previous = state
  let edge = edge + 1
end
if flips = 0
  echo "comparator: q never rose, offset above +6 mV"
  quit 1
end
echo "offset_mv = $&offset_mv"
echo "delay_ns = $delay_text"
quit 0
.endc
.end
