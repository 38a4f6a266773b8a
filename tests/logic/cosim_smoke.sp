Trim search through d_cosim against a behavioural channel with a known offset
.param vdd=1.8
.param offset=-9
.include $ROOT/benches/trim_sar.inc

* SUPPLY, CLOCK AND RESET
vclock clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vreset rst_n 0 pwl(0 0 3u 0 3.002u {vdd})

* GAIN PINS
* g0 is high from the start and g1 rises during the search. The search must
* still run at 00, and both pins apply once done has risen.
vgain0 g0 0 {vdd}
vgain1 g1 0 pwl(0 0 10.2u 0 10.202u {vdd})

* CHANNEL
* The offset and the net trim are in units of a quarter step. The net trim
* is 2 code - 63.5 with the half unit on and 2 code - 62.5 with it off.
bcode code 0 v = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5)) / {vdd}
bnet net 0 v = 2*v(code) - 62.5 - v(half) / {vdd}
bdiff diff 0 v = {offset} - v(net)

* COMPARATOR
* The decision is sampled on the falling clock edge and held for a period.
asample [clk] [clk_d] smoke_adc
asign [%v(diff)] [sign_d] smoke_sign
aclock_inv clk_d clk_n smoke_inv
alatch sign_d clk_n null null q_d null smoke_ff
adrive [q_d] [q] smoke_dac
.model smoke_adc adc_bridge in_low=0.8 in_high=1.0
.model smoke_sign adc_bridge in_low=0 in_high=0
.model smoke_inv d_inverter rise_delay=1n fall_delay=1n
.model smoke_ff d_dff clk_delay=1n set_delay=1n reset_delay=1n
.model smoke_dac dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* BUFFER INPUTS
cload0 d0 0 5f
cload1 d1 0 5f
cload2 d2 0 5f
cload3 d3 0 5f
cload4 d4 0 5f
cload5 d5 0 5f
cloadgain0 gain0 0 5f
cloadgain1 gain1 0 5f

.control
set num_threads=1
save clk done half code diff gain0 gain1
tran 10n 20u

* The offset of -9 units lies between the half-on net trims of codes 27
* and 28, so the search must end at 27 with done at the 15th rising edge
* after release (17.5 us).
let expected = 27
let tdone = -1
meas tran tdone when v(done)=0.9 rise=1
let final = -1
meas tran final find v(code) at=19u
let halfon = -1
meas tran halfon find v(half) at=19u
let residual = -100
meas tran residual find v(diff) at=19u
let reset_gain0 = -1
meas tran reset_gain0 find v(gain0) at=2u
let search_gain0 = -1
meas tran search_gain0 find v(gain0) at=12u
let search_gain1 = -1
meas tran search_gain1 find v(gain1) at=12u
let final_gain0 = -1
meas tran final_gain0 find v(gain0) at=19u
let final_gain1 = -1
meas tran final_gain1 find v(gain1) at=19u
if tdone < 17.5u or tdone > 17.55u
  echo "error: done rose at $&tdone s"
  quit 1
end
if abs(final - expected) > 0.01
  echo "error: final code $&final, expected $&expected"
  quit 1
end
if halfon > 0.1
  echo "error: half unit still on after done"
  quit 1
end
if abs(residual) > 1
  echo "error: residual $&residual units"
  quit 1
end
if reset_gain0 < 1.7
  echo "error: gain0 does not follow g0 in reset"
  quit 1
end
if search_gain0 < 0 or search_gain0 > 0.1 or search_gain1 < 0 or search_gain1 > 0.1
  echo "error: the search did not run at a gain of 10 (00)"
  quit 1
end
if final_gain0 < 1.7 or final_gain1 < 1.7
  echo "error: the gain did not follow the pins after done"
  quit 1
end
let done_us = tdone * 1e6
echo "cosim_code = $&final"
echo "cosim_done_us = $&done_us"
.endc
.end
