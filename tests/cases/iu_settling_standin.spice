* Stand-ins for the iu_settling bench: a unit current that settles exponentially from a known drop

.param unit=250n drop=0.1 swing=0.2 tau=5u

.subckt bias vdd vss iref ib_ota ib_ref ib_cmp
rref vdd iref 10k
rota ib_ota vss 100k
rref_out ib_ref vss 100k
rcmp ib_cmp vss 100k
.ends bias

.subckt dac_ref vdd vss vcm ib iu drive gate
biu iu vss v = 1 + swing*exp(-time/tau)
rdrive drive vss 1meg
rgate gate vss 1meg
.ends dac_ref

* Every unit carries unit*(1 - drop*exp(-t/tau)), split between the outputs
* by the code as in the real cell.
.subckt trim_dac vdd vss iu d0 d1 d2 d3 d4 d5 half iop ion
bcode code vss v = (v(d0) > 0.9 ? 1 : 0) + (v(d1) > 0.9 ? 2 : 0) + (v(d2) > 0.9 ? 4 : 0) + (v(d3) > 0.9 ? 8 : 0) + (v(d4) > 0.9 ? 16 : 0) + (v(d5) > 0.9 ? 32 : 0)
bstate state vss v = v(half) > 0.9 ? 1 : 0
bpositive vdd iop i = unit*(1 - drop*exp(-time/tau))*(v(code) + 0.5*(1 - v(state)))
bnegative vdd ion i = unit*(1 - drop*exp(-time/tau))*(63 - v(code) + 0.5*v(state))
.ends trim_dac
