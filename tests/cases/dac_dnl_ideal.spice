* Stand-ins for the dac_dnl bench: an ideal 6-bit DAC with room for two planted errors

.subckt bias vdd vss iref ib_ota ib_ref ib_cmp
rref vdd iref 10k
rota ib_ota vss 100k
rref_out ib_ref vss 100k
rcmp ib_cmp vss 100k
.ends bias

.subckt dac_ref vdd vss vcm ib iu drive gate
riu iu vss 1meg
rdrive drive vss 1meg
rgate gate vss 1meg
.ends dac_ref

* A planted error adds size steps (2 unit each) to iop - ion at one code, in
* the half state given by state (0 low, 1 high, 2 both).
.subckt trim_dac vdd vss iu d0 d1 d2 d3 d4 d5 half iop ion
.param unit=250n first_size=0 first_code=-1 first_state=2 second_size=0 second_code=-1 second_state=2
bcode code vss v = (v(d0) > 0.9 ? 1 : 0) + (v(d1) > 0.9 ? 2 : 0) + (v(d2) > 0.9 ? 4 : 0) + (v(d3) > 0.9 ? 8 : 0) + (v(d4) > 0.9 ? 16 : 0) + (v(d5) > 0.9 ? 32 : 0)
bstate state vss v = v(half) > 0.9 ? 1 : 0
bplanted planted vss v = (abs(v(code) - first_code) < 0.5 && (first_state == 2 || abs(v(state) - first_state) < 0.5) ? first_size : 0) + (abs(v(code) - second_code) < 0.5 && (second_state == 2 || abs(v(state) - second_state) < 0.5) ? second_size : 0)
bpositive vdd iop i = unit*(v(code) + 0.5*(1 - v(state)) + 2*v(planted))
bnegative vdd ion i = unit*(63 - v(code) + 0.5*v(state))
.ends trim_dac
