* The deck must define .param vdd and drive the gain pins g0 g1, and make
* logic must have built build/logic/trim_sar.vvp.

* ANALOG TO DIGITAL
* One threshold and no unknown band: a clock edge that passed through an
* unknown level would reach the logic as two rising edges (0 to x, x to 1).
asar_in [g1 g0 q rst_n clk] [sar_g1 sar_g0 sar_cmp sar_rst_n sar_clk] trim_sar_adc
.model trim_sar_adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n

* SEARCH
* The wrapper's input vector is {g1, g0, cmp, rst_n, clk} and its output
* vector is {gain1, gain0, done, cmp_en, half, code[5:0]}, both listed from
* the top bit down.
asar [sar_g1 sar_g0 sar_cmp sar_rst_n sar_clk] [sar_gain1 sar_gain0 sar_done sar_en sar_half sar_d5 sar_d4 sar_d3 sar_d2 sar_d1 sar_d0] trim_sar_logic
.model trim_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_sar.vvp"]

* DIGITAL TO ANALOG
asar_out [sar_gain1 sar_gain0 sar_done sar_en sar_half sar_d5 sar_d4 sar_d3 sar_d2 sar_d1 sar_d0] [gain1 gain0 done en half d5 d4 d3 d2 d1 d0] trim_sar_dac
.model trim_sar_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
