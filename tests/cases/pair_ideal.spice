* Ideal I/Q pair built from two ideal channels
* Each channel is the ideal channel with its own gain, time constant and
* output offset. Q's differential output also carries coupling times I's
* and clockfeed times the clock, and the pair draws supply from vdd.

.subckt iref_split vdd vss iref iref_i iref_q
rinput iref vdd 10k
routput_i iref_i vss 100k
routput_q iref_q vss 100k
.ends iref_split

.subckt tapvane_iq_channels vdd vss inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q vcm iref clk
+ d0_i d1_i d2_i d3_i d4_i d5_i half_i en_i q_i
+ d0_q d1_q d2_q d3_q d4_q d5_q half_q en_q q_q g0 g1
+ gpins_i=10 gpins_q=10 tau_i=1n tau_q=1n offset_i=0 offset_q=0 coupling=0 clockfeed=0 supply=0
xsplit vdd vss iref iref_i iref_q iref_split
xi vdd vss inp_i inn_i outp_i outn_i vcm iref_i clk d0_i d1_i d2_i d3_i d4_i d5_i half_i en_i g0 g1 q_i tapvane
+ gpins={gpins_i} tau={tau_i} offset={offset_i}
xq vdd vss inp_q inn_q ownp_q ownn_q vcm iref_q clk d0_q d1_q d2_q d3_q d4_q d5_q half_q en_q g0 g1 q_q tapvane
+ gpins={gpins_q} tau={tau_q} offset={offset_q}
boutp_q outp_q vss v = v(ownp_q) + {coupling}*(v(outp_i) - v(outn_i))/2 + {clockfeed}*v(clk)/2
boutn_q outn_q vss v = v(ownn_q) - {coupling}*(v(outp_i) - v(outn_i))/2 - {clockfeed}*v(clk)/2
isupply vdd vss {supply}
.ends tapvane_iq_channels
