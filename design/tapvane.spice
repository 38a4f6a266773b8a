* Tapvane channel: the leaf cells joined with the architecture's polarity

* AMPLIFIER
* The core's stage-2 drains are on drainp and drainn and its sense gates on
* outp and outn, so the loop benches can open each loop between them. The
* channel joins them.
.subckt amplifier vdd vss inp inn sump sumn drainp drainn outp outn vcm ib g0 g1
xfeedback vdd vss inp inn sump sumn outp outn tap5_n tap10_n tap20_n feedback
xota vdd vss sumn sump drainp drainn outp outn vcm ib lowgain_n ota_core

* GAIN SELECT
* g1 g0: 00 is a gain of 10, 01 is 20, 10 and 11 are 5. The tap switches are
* PMOS, so each tap's control is low when its tap is selected.
xbufg0 g0 vss vss vdd vdd gain0 sky130_fd_sc_hd__buf_2
xbufg1 g1 vss vss vdd vdd gain1 sky130_fd_sc_hd__buf_2
xdecode5 gain1 vss vss vdd vdd tap5_n sky130_fd_sc_hd__inv_1
xdecode10 gain1 gain0 vss vss vdd vdd tap10_n sky130_fd_sc_hd__or2_1
xdecode20 gain1 gain0 vss vss vdd vdd tap20_n sky130_fd_sc_hd__or2b_1
xdecodelow gain1 vss vss vdd vdd lowgain_n sky130_fd_sc_hd__inv_1

* ESTIMATED WIRE LOADS
* Routing between the leaves, estimated before layout. The tap controls run
* along both strings and lowgain_n to both switched Miller capacitors.
cwire_sump sump vss 15f
cwire_sumn sumn vss 15f
cwire_outp outp vss 30f
cwire_outn outn vss 30f
cwire_gain0 gain0 vss 5f
cwire_gain1 gain1 vss 5f
cwire_tap5 tap5_n vss 10f
cwire_tap10 tap10_n vss 10f
cwire_tap20 tap20_n vss 10f
cwire_lowgain lowgain_n vss 10f
.ends amplifier

.subckt tapvane vdd vss inp inn outp outn vcm iref clk d0 d1 d2 d3 d4 d5 half en g0 g1 q

* BIAS
xbias vdd vss iref ib_ota ib_ref ib_cmp bias

* AMPLIFIER
xamplifier vdd vss inp inn sump sumn outp outn outp outn vcm ib_ota g0 g1 amplifier

* TRIM
xref vdd vss vcm ib_ref iu drive drive dac_ref
xdac vdd vss iu code0 code1 code2 code3 code4 code5 halfunit sump sumn trim_dac

* COMPARATOR
xpreamp vdd vss outp outn preout premirror ib_cmp enable comp_preamp
xlatch vdd vss preout premirror clock q comp_latch

* LOGIC BUFFERS
xbuf0 d0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuf1 d1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf2 d2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf3 d3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuf4 d4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuf5 d5 vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
xbufhalf half vss vss vdd vdd halfunit sky130_fd_sc_hd__buf_2
xbufen en vss vss vdd vdd enable sky130_fd_sc_hd__buf_2
xbufclk clk vss vss vdd vdd clock sky130_fd_sc_hd__buf_2

* ESTIMATED WIRE LOADS
* Routing between the leaves, estimated before layout. The amplifier's own
* are in its subcircuit.
cwire_code0 code0 vss 5f
cwire_code1 code1 vss 5f
cwire_code2 code2 vss 5f
cwire_code3 code3 vss 5f
cwire_code4 code4 vss 5f
cwire_code5 code5 vss 5f
cwire_half halfunit vss 5f
cwire_clock clock vss 10f
.ends tapvane
