* Tapvane I/Q pair: two channels on one reference, calibrating together

* CHANNELS AND SPLITTER
* The analog part of the pair, with each channel's code, half unit, enable
* and comparator on ports, so the AC benches can hold the codes with no
* logic. The channels share vdd, vss, vcm and the clock line directly, so
* each one's supply current and latch kickback reach the other.
.subckt tapvane_iq_channels vdd vss inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q vcm iref clk
+ d0_i d1_i d2_i d3_i d4_i d5_i half_i en_i q_i
+ d0_q d1_q d2_q d3_q d4_q d5_q half_q en_q q_q g0 g1
xsplit vdd vss iref iref_i iref_q iref_split
xi vdd vss inp_i inn_i outp_i outn_i vcm iref_i clk d0_i d1_i d2_i d3_i d4_i d5_i half_i en_i g0 g1 q_i tapvane
xq vdd vss inp_q inn_q outp_q outn_q vcm iref_q clk d0_q d1_q d2_q d3_q d4_q d5_q half_q en_q g0 g1 q_q tapvane

* ESTIMATED WIRE LOADS
* The clock runs to both latches and the gain lines to both decoders.
cwire_clk clk vss 20f
cwire_g0 g0 vss 10f
cwire_g1 g1 vss 10f
.ends tapvane_iq_channels

.subckt tapvane_iq vdd vss inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q vcm iref clk rst_n g0 g1 done
xchannels vdd vss inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q vcm iref clk
+ d0_i d1_i d2_i d3_i d4_i d5_i half_i en_i q_i
+ d0_q d1_q d2_q d3_q d4_q d5_q half_q en_q q_q gain0 gain1 tapvane_iq_channels

* ANALOG TO DIGITAL
* One threshold and no unknown band: a clock edge that passed through an
* unknown level would reach the logic as two rising edges (0 to x, x to 1).
apair_in [g1 g0 q_q q_i rst_n clk] [pair_g1 pair_g0 pair_cmp_q pair_cmp_i pair_rst_n pair_clk] trim_sar_iq_adc
.model trim_sar_iq_adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n

* SEARCHES
* The wrapper's input vector is {g1, g0, cmp_q, cmp_i, rst_n, clk} and its
* output vector {gain1, gain0, done, cmp_en_q, half_q, code_q[5:0],
* cmp_en_i, half_i, code_i[5:0]}, both listed from the top bit down.
apair [pair_g1 pair_g0 pair_cmp_q pair_cmp_i pair_rst_n pair_clk]
+ [pair_gain1 pair_gain0 pair_done
+  pair_en_q pair_half_q pair_d5_q pair_d4_q pair_d3_q pair_d2_q pair_d1_q pair_d0_q
+  pair_en_i pair_half_i pair_d5_i pair_d4_i pair_d3_i pair_d2_i pair_d1_i pair_d0_i] trim_sar_iq_logic
.model trim_sar_iq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_sar_iq.vvp"]

* DIGITAL TO ANALOG
apair_out [pair_gain1 pair_gain0 pair_done
+  pair_en_q pair_half_q pair_d5_q pair_d4_q pair_d3_q pair_d2_q pair_d1_q pair_d0_q
+  pair_en_i pair_half_i pair_d5_i pair_d4_i pair_d3_i pair_d2_i pair_d1_i pair_d0_i]
+ [gain1 gain0 done en_q half_q d5_q d4_q d3_q d2_q d1_q d0_q en_i half_i d5_i d4_i d3_i d2_i d1_i d0_i] trim_sar_iq_dac
.model trim_sar_iq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
.ends tapvane_iq
