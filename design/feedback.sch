v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -800 -140 0 0 0.3 0.3 {}
C {iopin.sym} -800 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 0 0 0 {name=p2 lab=vss}
C {iopin.sym} -800 100 0 0 {name=p3 lab=inp}
C {iopin.sym} -800 200 0 0 {name=p4 lab=inn}
C {iopin.sym} -800 300 0 0 {name=p5 lab=sump}
C {iopin.sym} -800 400 0 0 {name=p6 lab=sumn}
C {iopin.sym} -800 500 0 0 {name=p7 lab=outp}
C {iopin.sym} -800 600 0 0 {name=p8 lab=outn}
C {iopin.sym} -800 700 0 0 {name=p9 lab=tap5_n}
C {iopin.sym} -800 800 0 0 {name=p10 lab=tap10_n}
C {iopin.sym} -800 900 0 0 {name=p11 lab=tap20_n}
T {INPUT RESISTORS} -40 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=RIP L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=lRIPa lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=lRIPb lab=inp_end}
C {lab_pin.sym} -20 0 0 0 {name=lRIPc lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MIP L=0.35 W=240 nf=20 ad=69.6 as=69.6 pd=491.6 ps=491.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=lMIPs lab=sumn}
C {lab_pin.sym} 280 0 0 0 {name=lMIPg lab=vss}
C {lab_pin.sym} 320 30 0 0 {name=lMIPd lab=inp_end}
C {lab_pin.sym} 320 0 0 0 {name=lMIPb lab=vdd}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 0 0 0 {name=RIN L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=lRINa lab=inn}
C {lab_pin.sym} 1000 30 0 0 {name=lRINb lab=inn_end}
C {lab_pin.sym} 980 0 0 0 {name=lRINc lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MIN L=0.35 W=240 nf=20 ad=69.6 as=69.6 pd=491.6 ps=491.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=lMINs lab=sump}
C {lab_pin.sym} 1280 0 0 0 {name=lMINg lab=vss}
C {lab_pin.sym} 1320 30 0 0 {name=lMINd lab=inn_end}
C {lab_pin.sym} 1320 0 0 0 {name=lMINb lab=vdd}
T {one unit for every resistor of the channel, 1.036 kOhm at tt; W 5.73, the kit's widest, because the head term 0.063/sqrt(W) does not fall with L; L 17 gives 0.247% (1 sigma) from the kit's mismatch model, 4.5 times the area of the 2.85/7.52 unit} 60 -100 0 0 0.2 0.2 {}
T {always on, gate at vss: a pfet lvt has VSG = 0.9 V from the summing node at every supply, 0.21 V above its threshold at ss_cold, where an nfet has only vdd - 0.9 V; 20 fingers of 12 um for the 20 times larger conductance of one unit against the 20-unit path, 60 Ohm at tt} 360 -100 0 0 0.2 0.2 {}
T {matches RIP} 1060 -100 0 0 0.2 0.2 {}
T {The resistor bodies are the substrate at vss and the switch wells are at vdd.} 1860 -100 0 0 0.2 0.2 {}
T {matches MIP} 1360 -100 0 0 0.2 0.2 {}
T {FEEDBACK STRINGS} -40 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 400 0 0 {name=RP1 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=lRP1a lab=outp}
C {lab_pin.sym} 0 430 0 0 {name=lRP1b lab=outp_1}
C {lab_pin.sym} -20 400 0 0 {name=lRP1c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 400 0 0 {name=RP2 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 0 {name=lRP2a lab=outp_1}
C {lab_pin.sym} 200 430 0 0 {name=lRP2b lab=outp_2}
C {lab_pin.sym} 180 400 0 0 {name=lRP2c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 400 0 0 {name=RP3 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 0 {name=lRP3a lab=outp_2}
C {lab_pin.sym} 400 430 0 0 {name=lRP3b lab=outp_3}
C {lab_pin.sym} 380 400 0 0 {name=lRP3c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 400 0 0 {name=RP4 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 0 {name=lRP4a lab=outp_3}
C {lab_pin.sym} 600 430 0 0 {name=lRP4b lab=outp_4}
C {lab_pin.sym} 580 400 0 0 {name=lRP4c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 400 0 0 {name=RP5 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 0 {name=lRP5a lab=outp_4}
C {lab_pin.sym} 800 430 0 0 {name=lRP5b lab=outp_5}
C {lab_pin.sym} 780 400 0 0 {name=lRP5c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 400 0 0 {name=RP6 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 370 0 0 {name=lRP6a lab=outp_5}
C {lab_pin.sym} 1000 430 0 0 {name=lRP6b lab=outp_6}
C {lab_pin.sym} 980 400 0 0 {name=lRP6c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 400 0 0 {name=RP7 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 0 {name=lRP7a lab=outp_6}
C {lab_pin.sym} 1200 430 0 0 {name=lRP7b lab=outp_7}
C {lab_pin.sym} 1180 400 0 0 {name=lRP7c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 400 0 0 {name=RP8 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 370 0 0 {name=lRP8a lab=outp_7}
C {lab_pin.sym} 1400 430 0 0 {name=lRP8b lab=outp_8}
C {lab_pin.sym} 1380 400 0 0 {name=lRP8c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 400 0 0 {name=RP9 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 370 0 0 {name=lRP9a lab=outp_8}
C {lab_pin.sym} 1600 430 0 0 {name=lRP9b lab=outp_9}
C {lab_pin.sym} 1580 400 0 0 {name=lRP9c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 400 0 0 {name=RP10 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 370 0 0 {name=lRP10a lab=outp_9}
C {lab_pin.sym} 1800 430 0 0 {name=lRP10b lab=outp_10}
C {lab_pin.sym} 1780 400 0 0 {name=lRP10c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 400 0 0 {name=RP11 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 370 0 0 {name=lRP11a lab=outp_10}
C {lab_pin.sym} 2000 430 0 0 {name=lRP11b lab=outp_11}
C {lab_pin.sym} 1980 400 0 0 {name=lRP11c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2200 400 0 0 {name=RP12 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 370 0 0 {name=lRP12a lab=outp_11}
C {lab_pin.sym} 2200 430 0 0 {name=lRP12b lab=outp_12}
C {lab_pin.sym} 2180 400 0 0 {name=lRP12c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 400 0 0 {name=RP13 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 370 0 0 {name=lRP13a lab=outp_12}
C {lab_pin.sym} 2400 430 0 0 {name=lRP13b lab=outp_13}
C {lab_pin.sym} 2380 400 0 0 {name=lRP13c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 400 0 0 {name=RP14 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 370 0 0 {name=lRP14a lab=outp_13}
C {lab_pin.sym} 2600 430 0 0 {name=lRP14b lab=outp_14}
C {lab_pin.sym} 2580 400 0 0 {name=lRP14c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2800 400 0 0 {name=RP15 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 370 0 0 {name=lRP15a lab=outp_14}
C {lab_pin.sym} 2800 430 0 0 {name=lRP15b lab=outp_15}
C {lab_pin.sym} 2780 400 0 0 {name=lRP15c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 400 0 0 {name=RP16 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 370 0 0 {name=lRP16a lab=outp_15}
C {lab_pin.sym} 3000 430 0 0 {name=lRP16b lab=outp_16}
C {lab_pin.sym} 2980 400 0 0 {name=lRP16c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3200 400 0 0 {name=RP17 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 370 0 0 {name=lRP17a lab=outp_16}
C {lab_pin.sym} 3200 430 0 0 {name=lRP17b lab=outp_17}
C {lab_pin.sym} 3180 400 0 0 {name=lRP17c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3400 400 0 0 {name=RP18 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3400 370 0 0 {name=lRP18a lab=outp_17}
C {lab_pin.sym} 3400 430 0 0 {name=lRP18b lab=outp_18}
C {lab_pin.sym} 3380 400 0 0 {name=lRP18c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3600 400 0 0 {name=RP19 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 370 0 0 {name=lRP19a lab=outp_18}
C {lab_pin.sym} 3600 430 0 0 {name=lRP19b lab=outp_19}
C {lab_pin.sym} 3580 400 0 0 {name=lRP19c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3800 400 0 0 {name=RP20 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3800 370 0 0 {name=lRP20a lab=outp_19}
C {lab_pin.sym} 3800 430 0 0 {name=lRP20b lab=outp_20}
C {lab_pin.sym} 3780 400 0 0 {name=lRP20c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 800 0 0 {name=RN1 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=lRN1a lab=outn}
C {lab_pin.sym} 0 830 0 0 {name=lRN1b lab=outn_1}
C {lab_pin.sym} -20 800 0 0 {name=lRN1c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 800 0 0 {name=RN2 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 0 0 {name=lRN2a lab=outn_1}
C {lab_pin.sym} 200 830 0 0 {name=lRN2b lab=outn_2}
C {lab_pin.sym} 180 800 0 0 {name=lRN2c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 800 0 0 {name=RN3 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 400 770 0 0 {name=lRN3a lab=outn_2}
C {lab_pin.sym} 400 830 0 0 {name=lRN3b lab=outn_3}
C {lab_pin.sym} 380 800 0 0 {name=lRN3c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 800 0 0 {name=RN4 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 0 {name=lRN4a lab=outn_3}
C {lab_pin.sym} 600 830 0 0 {name=lRN4b lab=outn_4}
C {lab_pin.sym} 580 800 0 0 {name=lRN4c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 800 0 0 {name=RN5 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 800 770 0 0 {name=lRN5a lab=outn_4}
C {lab_pin.sym} 800 830 0 0 {name=lRN5b lab=outn_5}
C {lab_pin.sym} 780 800 0 0 {name=lRN5c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 800 0 0 {name=RN6 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 770 0 0 {name=lRN6a lab=outn_5}
C {lab_pin.sym} 1000 830 0 0 {name=lRN6b lab=outn_6}
C {lab_pin.sym} 980 800 0 0 {name=lRN6c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 800 0 0 {name=RN7 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 770 0 0 {name=lRN7a lab=outn_6}
C {lab_pin.sym} 1200 830 0 0 {name=lRN7b lab=outn_7}
C {lab_pin.sym} 1180 800 0 0 {name=lRN7c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 800 0 0 {name=RN8 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 770 0 0 {name=lRN8a lab=outn_7}
C {lab_pin.sym} 1400 830 0 0 {name=lRN8b lab=outn_8}
C {lab_pin.sym} 1380 800 0 0 {name=lRN8c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 800 0 0 {name=RN9 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 770 0 0 {name=lRN9a lab=outn_8}
C {lab_pin.sym} 1600 830 0 0 {name=lRN9b lab=outn_9}
C {lab_pin.sym} 1580 800 0 0 {name=lRN9c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 800 0 0 {name=RN10 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 770 0 0 {name=lRN10a lab=outn_9}
C {lab_pin.sym} 1800 830 0 0 {name=lRN10b lab=outn_10}
C {lab_pin.sym} 1780 800 0 0 {name=lRN10c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 800 0 0 {name=RN11 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 770 0 0 {name=lRN11a lab=outn_10}
C {lab_pin.sym} 2000 830 0 0 {name=lRN11b lab=outn_11}
C {lab_pin.sym} 1980 800 0 0 {name=lRN11c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2200 800 0 0 {name=RN12 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 770 0 0 {name=lRN12a lab=outn_11}
C {lab_pin.sym} 2200 830 0 0 {name=lRN12b lab=outn_12}
C {lab_pin.sym} 2180 800 0 0 {name=lRN12c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 800 0 0 {name=RN13 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 770 0 0 {name=lRN13a lab=outn_12}
C {lab_pin.sym} 2400 830 0 0 {name=lRN13b lab=outn_13}
C {lab_pin.sym} 2380 800 0 0 {name=lRN13c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 800 0 0 {name=RN14 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 770 0 0 {name=lRN14a lab=outn_13}
C {lab_pin.sym} 2600 830 0 0 {name=lRN14b lab=outn_14}
C {lab_pin.sym} 2580 800 0 0 {name=lRN14c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2800 800 0 0 {name=RN15 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 770 0 0 {name=lRN15a lab=outn_14}
C {lab_pin.sym} 2800 830 0 0 {name=lRN15b lab=outn_15}
C {lab_pin.sym} 2780 800 0 0 {name=lRN15c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 800 0 0 {name=RN16 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 770 0 0 {name=lRN16a lab=outn_15}
C {lab_pin.sym} 3000 830 0 0 {name=lRN16b lab=outn_16}
C {lab_pin.sym} 2980 800 0 0 {name=lRN16c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3200 800 0 0 {name=RN17 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 770 0 0 {name=lRN17a lab=outn_16}
C {lab_pin.sym} 3200 830 0 0 {name=lRN17b lab=outn_17}
C {lab_pin.sym} 3180 800 0 0 {name=lRN17c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3400 800 0 0 {name=RN18 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3400 770 0 0 {name=lRN18a lab=outn_17}
C {lab_pin.sym} 3400 830 0 0 {name=lRN18b lab=outn_18}
C {lab_pin.sym} 3380 800 0 0 {name=lRN18c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3600 800 0 0 {name=RN19 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 770 0 0 {name=lRN19a lab=outn_18}
C {lab_pin.sym} 3600 830 0 0 {name=lRN19b lab=outn_19}
C {lab_pin.sym} 3580 800 0 0 {name=lRN19c lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3800 800 0 0 {name=RN20 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3800 770 0 0 {name=lRN20a lab=outn_19}
C {lab_pin.sym} 3800 830 0 0 {name=lRN20b lab=outn_20}
C {lab_pin.sym} 3780 800 0 0 {name=lRN20c lab=vss}
T {Rf is twenty units from the output, tapped after 5, 10 and 20 units for gains of 5, 10 and 20} 4000 380 0 0 0.2 0.2 {}
T {matches the string above} 4000 780 0 0 0.2 0.2 {}
T {TAP SWITCHES} -40 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MP5 L=0.35 W=48 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=lMP5s lab=sump}
C {lab_pin.sym} -20 1200 0 0 {name=lMP5g lab=tap5_n}
C {lab_pin.sym} 20 1230 0 0 {name=lMP5d lab=outp_5}
C {lab_pin.sym} 20 1200 0 0 {name=lMP5b lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1200 0 0 {name=MP10 L=0.35 W=24 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=lMP10s lab=sump}
C {lab_pin.sym} 280 1200 0 0 {name=lMP10g lab=tap10_n}
C {lab_pin.sym} 320 1230 0 0 {name=lMP10d lab=outp_10}
C {lab_pin.sym} 320 1200 0 0 {name=lMP10b lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1200 0 0 {name=MP20 L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=lMP20s lab=sump}
C {lab_pin.sym} 580 1200 0 0 {name=lMP20g lab=tap20_n}
C {lab_pin.sym} 620 1230 0 0 {name=lMP20d lab=outp_20}
C {lab_pin.sym} 620 1200 0 0 {name=lMP20b lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1200 0 0 {name=MN5 L=0.35 W=48 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=lMN5s lab=sumn}
C {lab_pin.sym} 880 1200 0 0 {name=lMN5g lab=tap5_n}
C {lab_pin.sym} 920 1230 0 0 {name=lMN5d lab=outn_5}
C {lab_pin.sym} 920 1200 0 0 {name=lMN5b lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MN10 L=0.35 W=24 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=lMN10s lab=sumn}
C {lab_pin.sym} 1180 1200 0 0 {name=lMN10g lab=tap10_n}
C {lab_pin.sym} 1220 1230 0 0 {name=lMN10d lab=outn_10}
C {lab_pin.sym} 1220 1200 0 0 {name=lMN10b lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1200 0 0 {name=MN20 L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=lMN20s lab=sumn}
C {lab_pin.sym} 1480 1200 0 0 {name=lMN20g lab=tap20_n}
C {lab_pin.sym} 1520 1230 0 0 {name=lMN20d lab=outn_20}
C {lab_pin.sym} 1520 1200 0 0 {name=lMN20b lab=vdd}
T {4, 2 and 1 fingers of the same 12 um for the taps at 5, 10 and 20 units, so Ron is 5.8% of its path at tt (8.1% at ss_cold) on every path and the ratio holds over corners; a 12 um finger keeps the single one in the kit's wide bin with the others; off with the gate at vdd, VSG below -0.5 V at the peak tap swing} 60 1300 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} -40 1500 0 0 0.3 0.3 {}
C {capa.sym} 0 1700 0 0 {name=C1 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 1670 0 0 {name=lw1a lab=sump}
C {lab_pin.sym} 0 1730 0 0 {name=lw1b lab=vss}
C {capa.sym} 200 1700 0 0 {name=C2 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 200 1670 0 0 {name=lw2a lab=sumn}
C {lab_pin.sym} 200 1730 0 0 {name=lw2b lab=vss}
C {capa.sym} 400 1700 0 0 {name=C3 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 400 1670 0 0 {name=lw3a lab=outp_5}
C {lab_pin.sym} 400 1730 0 0 {name=lw3b lab=vss}
C {capa.sym} 600 1700 0 0 {name=C4 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 600 1670 0 0 {name=lw4a lab=outn_5}
C {lab_pin.sym} 600 1730 0 0 {name=lw4b lab=vss}
C {capa.sym} 800 1700 0 0 {name=C5 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 800 1670 0 0 {name=lw5a lab=outp_10}
C {lab_pin.sym} 800 1730 0 0 {name=lw5b lab=vss}
C {capa.sym} 1000 1700 0 0 {name=C6 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1000 1670 0 0 {name=lw6a lab=outn_10}
C {lab_pin.sym} 1000 1730 0 0 {name=lw6b lab=vss}
C {capa.sym} 1200 1700 0 0 {name=C7 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1200 1670 0 0 {name=lw7a lab=outp_20}
C {lab_pin.sym} 1200 1730 0 0 {name=lw7b lab=vss}
C {capa.sym} 1400 1700 0 0 {name=C8 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1400 1670 0 0 {name=lw8a lab=outn_20}
C {lab_pin.sym} 1400 1730 0 0 {name=lw8b lab=vss}
T {estimated wire loads on the summing nodes and the taps} 0 1800 0 0 0.2 0.2 {}
