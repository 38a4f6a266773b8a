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
C {iopin.sym} -800 300 0 0 {name=p5 lab=outp}
C {iopin.sym} -800 400 0 0 {name=p6 lab=outn}
C {iopin.sym} -800 500 0 0 {name=p7 lab=sensep}
C {iopin.sym} -800 600 0 0 {name=p8 lab=sensen}
C {iopin.sym} -800 700 0 0 {name=p9 lab=vcm}
C {iopin.sym} -800 800 0 0 {name=p10 lab=ib}
C {iopin.sym} -800 900 0 0 {name=p11 lab=lowgain_n}
T {STAGE 1 AND BIAS MIRRORS} -40 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=4 W=280 nf=1 ad=81.2 as=81.2 pd=560.58 ps=560.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1d lab=x1p}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l1s lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l1b lab=vss}
T {gm/ID 18.6 at 50 uA with the source 0.35 V above vss, gm1 0.93 mS for noise; lvt for tail headroom; L 4 for gain and 1/f noise} 60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=4 W=280 nf=1 ad=81.2 as=81.2 pd=560.58 ps=560.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l2d lab=x1n}
C {lab_pin.sym} 380 0 0 0 {name=l2g lab=inn}
C {lab_pin.sym} 420 30 0 0 {name=l2s lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l2b lab=vss}
T {matches M1} 460 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=4 W=205 nf=1 ad=59.45 as=59.45 pd=410.58 ps=410.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l3d lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l3g lab=ib}
C {lab_pin.sym} 820 30 0 0 {name=l3s lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l3b lab=vss}
T {tail 102.5 uA, 2.5625 times M4: the pair's 100 uA and the 2.5 uA of the cascode bias diode M53, which returns into the tail} 860 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=4 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l4d lab=ib}
C {lab_pin.sym} 1180 0 0 0 {name=l4g lab=ib}
C {lab_pin.sym} 1220 30 0 0 {name=l4s lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l4b lab=vss}
T {ib diode, 40 uA at the density of M3; W 80 halves its mismatch against the tail, for the I/Q match of the gain-bandwidth; L 4 because its mismatch moves the CM set point} 1260 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=4 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l5d lab=fixs}
C {lab_pin.sym} 1580 0 0 0 {name=l5g lab=ib}
C {lab_pin.sym} 1620 30 0 0 {name=l5s lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l5b lab=vss}
T {20 uA into the fixed-load diode, L 4 like M3 and M4} 1660 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M43 L=4 W=116 nf=1 ad=33.64 as=33.64 pd=232.58 ps=232.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l43d lab=pfix}
C {lab_pin.sym} 1980 0 0 0 {name=l43g lab=vcm}
C {lab_pin.sym} 2020 30 0 0 {name=l43s lab=fixs}
C {lab_pin.sym} 2020 0 0 0 {name=l43b lab=vss}
T {cascode at vcm, same type and current density as M1, so M5 sees the tail VDS at every corner} 2060 -90 0 0 0.2 0.2 {}
T {STAGE 1 LOADS} -40 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M6 L=12 W=124 nf=1 ad=35.96 as=35.96 pd=248.58 ps=248.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l6s lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l6g lab=pfix}
C {lab_pin.sym} 20 430 0 0 {name=l6d lab=s1p}
C {lab_pin.sym} 20 400 0 0 {name=l6b lab=vdd}
T {fixed load 10 uA, L 12 for gain; W trimmed from M10 to centre the output CM at tt} 60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=M7 L=12 W=124 nf=1 ad=35.96 as=35.96 pd=248.58 ps=248.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l7s lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l7g lab=pfix}
C {lab_pin.sym} 420 430 0 0 {name=l7d lab=s1n}
C {lab_pin.sym} 420 400 0 0 {name=l7b lab=vdd}
T {matches M6} 460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=M10 L=12 W=240 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l10s lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l10g lab=pfix}
C {lab_pin.sym} 1620 430 0 0 {name=l10d lab=pfix}
C {lab_pin.sym} 1620 400 0 0 {name=l10b lab=vdd}
T {fixed-load diode, 20 uA; L 12 like M6} 1660 310 0 0 0.2 0.2 {}
T {CONTROLLED LOADS} -40 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M8A L=1.25 W=502.5 nf=1 ad=145.725 as=145.725 pd=1005.58 ps=1005.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l8as lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l8ag lab=dcm}
C {lab_pin.sym} 20 830 0 0 {name=l8ad lab=cp}
C {lab_pin.sym} 20 800 0 0 {name=l8ab lab=vdd}
T {controlled load 40 uA with M8B, half of M11, cascoded by M44; it carries most of the stage-1 current, so the CMFB gain is high against the set-point errors} 60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=M8B L=1.25 W=502.5 nf=1 ad=145.725 as=145.725 pd=1005.58 ps=1005.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l8bs lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l8bg lab=dcm}
C {lab_pin.sym} 420 830 0 0 {name=l8bd lab=cp}
C {lab_pin.sym} 420 800 0 0 {name=l8bb lab=vdd}
T {second half of M8; the kit bins W up to 1000 um} 460 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=M9A L=1.25 W=502.5 nf=1 ad=145.725 as=145.725 pd=1005.58 ps=1005.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l9as lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l9ag lab=dcm}
C {lab_pin.sym} 820 830 0 0 {name=l9ad lab=cn}
C {lab_pin.sym} 820 800 0 0 {name=l9ab lab=vdd}
T {matches M8A} 860 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=M9B L=1.25 W=502.5 nf=1 ad=145.725 as=145.725 pd=1005.58 ps=1005.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l9bs lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l9bg lab=dcm}
C {lab_pin.sym} 1220 830 0 0 {name=l9bd lab=cn}
C {lab_pin.sym} 1220 800 0 0 {name=l9bb lab=vdd}
T {matches M8B} 1260 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=M44 L=1 W=400 nf=1 ad=116 as=116 pd=800.58 ps=800.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l44s lab=cp}
C {lab_pin.sym} 1580 800 0 0 {name=l44g lab=pcas}
C {lab_pin.sym} 1620 830 0 0 {name=l44d lab=s1p}
C {lab_pin.sym} 1620 800 0 0 {name=l44b lab=vdd}
T {cascode of M8; its gate sits one VSG of M47 below dcm, so M8 keeps about the VSD of M11 and the mirror ratio holds; L 1 for an intrinsic gain near 15 at ff_hot, where its VSD is only about 0.15 V, so the cascoded load stays above stage 1's other conductances} 1660 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 800 0 0 {name=M45 L=1 W=400 nf=1 ad=116 as=116 pd=800.58 ps=800.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l45s lab=cn}
C {lab_pin.sym} 1980 800 0 0 {name=l45g lab=pcas}
C {lab_pin.sym} 2020 830 0 0 {name=l45d lab=s1n}
C {lab_pin.sym} 2020 800 0 0 {name=l45b lab=vdd}
T {matches M44} 2060 710 0 0 0.2 0.2 {}
T {CMFB DIODES} -40 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=M11A L=1.25 W=670 nf=1 ad=194.3 as=194.3 pd=1340.58 ps=1340.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l11as lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l11ag lab=dcm}
C {lab_pin.sym} 20 1230 0 0 {name=l11ad lab=dcm}
C {lab_pin.sym} 20 1200 0 0 {name=l11ab lab=vdd}
T {output-side diode, 80 uA in three parts; W/L 1600 puts it in weak inversion, so dcm stays high enough for the top sense device at ss_cold; L 1.25 keeps the mirror pole well above the CM crossover} 60 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=M11B L=1.25 W=670 nf=1 ad=194.3 as=194.3 pd=1340.58 ps=1340.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l11bs lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l11bg lab=dcm}
C {lab_pin.sym} 420 1230 0 0 {name=l11bd lab=dcm}
C {lab_pin.sym} 420 1200 0 0 {name=l11bb lab=vdd}
T {second part of M11; the kit bins W up to 1000 um} 460 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=M11C L=1.25 W=670 nf=1 ad=194.3 as=194.3 pd=1340.58 ps=1340.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l11cs lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l11cg lab=dcm}
C {lab_pin.sym} 820 1230 0 0 {name=l11cd lab=dcm}
C {lab_pin.sym} 820 1200 0 0 {name=l11cb lab=vdd}
T {third part of M11} 860 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=M12A L=1.25 W=670 nf=1 ad=194.3 as=194.3 pd=1340.58 ps=1340.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l12as lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l12ag lab=dref}
C {lab_pin.sym} 1220 1230 0 0 {name=l12ad lab=dref}
C {lab_pin.sym} 1220 1200 0 0 {name=l12ab lab=vdd}
T {reference-side diode, matches M11} 1260 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=M12B L=1.25 W=670 nf=1 ad=194.3 as=194.3 pd=1340.58 ps=1340.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l12bs lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l12bg lab=dref}
C {lab_pin.sym} 1620 1230 0 0 {name=l12bd lab=dref}
C {lab_pin.sym} 1620 1200 0 0 {name=l12bb lab=vdd}
T {matches M11B} 1660 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1200 0 0 {name=M12C L=1.25 W=670 nf=1 ad=194.3 as=194.3 pd=1340.58 ps=1340.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l12cs lab=vdd}
C {lab_pin.sym} 1980 1200 0 0 {name=l12cg lab=dref}
C {lab_pin.sym} 2020 1230 0 0 {name=l12cd lab=dref}
C {lab_pin.sym} 2020 1200 0 0 {name=l12cb lab=vdd}
T {matches M11C} 2060 1110 0 0 0.2 0.2 {}
T {CASCODE BIAS} -40 1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=M46 L=1.25 W=250 nf=1 ad=72.5 as=72.5 pd=500.58 ps=500.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l46s lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l46g lab=rep}
C {lab_pin.sym} 20 1630 0 0 {name=l46d lab=rep}
C {lab_pin.sym} 20 1600 0 0 {name=l46b lab=vdd}
T {replica of M11 at 10 uA and its current density, so rep follows dcm} 60 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=M47 L=1 W=150 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l47s lab=rep}
C {lab_pin.sym} 380 1600 0 0 {name=l47g lab=pcas}
C {lab_pin.sym} 420 1630 0 0 {name=l47d lab=pcas}
C {lab_pin.sym} 420 1600 0 0 {name=l47b lab=vdd}
T {replica of M44 at two thirds of its current density, so its VSG is below M44's and M44 takes about 20 mV more VSD from M8} 460 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=M48 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l48d lab=pcas}
C {lab_pin.sym} 780 1600 0 0 {name=l48g lab=ib}
C {lab_pin.sym} 820 1630 0 0 {name=l48s lab=vss}
C {lab_pin.sym} 820 1600 0 0 {name=l48b lab=vss}
T {10 uA, a quarter of M4} 860 1510 0 0 0.2 0.2 {}
T {STAGE 2} -40 1800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=M13 L=1 W=1000 nf=1 ad=290 as=290 pd=2000.58 ps=2000.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l13s lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l13g lab=s1p}
C {lab_pin.sym} 20 2030 0 0 {name=l13d lab=outp}
C {lab_pin.sym} 20 2000 0 0 {name=l13b lab=vdd}
T {350 uA at gm/ID 12.8, gm2 4.5 mS; L 1 for gain and a VSG that keeps the loads saturated at ff_hot} 60 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2000 0 0 {name=M14 L=1 W=1000 nf=1 ad=290 as=290 pd=2000.58 ps=2000.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l14s lab=vdd}
C {lab_pin.sym} 380 2000 0 0 {name=l14g lab=s1n}
C {lab_pin.sym} 420 2030 0 0 {name=l14d lab=outn}
C {lab_pin.sym} 420 2000 0 0 {name=l14b lab=vdd}
T {matches M13} 460 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=M15 L=1 W=302 nf=1 ad=87.58 as=87.58 pd=604.58 ps=604.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l15d lab=outp}
C {lab_pin.sym} 780 2000 0 0 {name=l15g lab=ib}
C {lab_pin.sym} 820 2030 0 0 {name=l15s lab=vss}
C {lab_pin.sym} 820 2000 0 0 {name=l15b lab=vss}
T {sink 350 uA at gm/ID 16.6; L 1 against the L 4 diode, so W is set from the simulated current} 860 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=M16 L=1 W=302 nf=1 ad=87.58 as=87.58 pd=604.58 ps=604.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l16d lab=outn}
C {lab_pin.sym} 1180 2000 0 0 {name=l16g lab=ib}
C {lab_pin.sym} 1220 2030 0 0 {name=l16s lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l16b lab=vss}
T {matches M15} 1260 1910 0 0 0.2 0.2 {}
T {CMFB TAILS} -40 2200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M17 L=4 W=160 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l17d lab=ta}
C {lab_pin.sym} -20 2400 0 0 {name=l17g lab=ib}
C {lab_pin.sym} 20 2430 0 0 {name=l17s lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l17b lab=vss}
T {pair A tail 80 uA, twice M4} 60 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=M18 L=4 W=160 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l18d lab=tb}
C {lab_pin.sym} 380 2400 0 0 {name=l18g lab=ib}
C {lab_pin.sym} 420 2430 0 0 {name=l18s lab=vss}
C {lab_pin.sym} 420 2400 0 0 {name=l18b lab=vss}
T {pair B tail, matches M17} 460 2310 0 0 0.2 0.2 {}
T {CMFB SENSE STACKS} -40 2600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 2800 0 0 {name=MSA1 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=lsa1d lab=dcm}
C {lab_pin.sym} -20 2800 0 0 {name=lsa1g lab=sensep}
C {lab_pin.sym} 20 2830 0 0 {name=lsa1s lab=a1}
C {lab_pin.sym} 20 2800 0 0 {name=lsa1b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 2800 0 0 {name=MSA2 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=lsa2d lab=a1}
C {lab_pin.sym} 380 2800 0 0 {name=lsa2g lab=sensep}
C {lab_pin.sym} 420 2830 0 0 {name=lsa2s lab=a2}
C {lab_pin.sym} 420 2800 0 0 {name=lsa2b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 2800 0 0 {name=MSA3 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 2770 0 0 {name=lsa3d lab=a2}
C {lab_pin.sym} 780 2800 0 0 {name=lsa3g lab=sensep}
C {lab_pin.sym} 820 2830 0 0 {name=lsa3s lab=a3}
C {lab_pin.sym} 820 2800 0 0 {name=lsa3b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 2800 0 0 {name=MSA4 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=lsa4d lab=a3}
C {lab_pin.sym} 1180 2800 0 0 {name=lsa4g lab=sensep}
C {lab_pin.sym} 1220 2830 0 0 {name=lsa4s lab=a4}
C {lab_pin.sym} 1220 2800 0 0 {name=lsa4b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 2800 0 0 {name=MSA5 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 0 {name=lsa5d lab=a4}
C {lab_pin.sym} 1580 2800 0 0 {name=lsa5g lab=sensep}
C {lab_pin.sym} 1620 2830 0 0 {name=lsa5s lab=a5}
C {lab_pin.sym} 1620 2800 0 0 {name=lsa5b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 2800 0 0 {name=MSA6 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 0 {name=lsa6d lab=a5}
C {lab_pin.sym} 1980 2800 0 0 {name=lsa6g lab=sensep}
C {lab_pin.sym} 2020 2830 0 0 {name=lsa6s lab=a6}
C {lab_pin.sym} 2020 2800 0 0 {name=lsa6b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2400 2800 0 0 {name=MSA7 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2420 2770 0 0 {name=lsa7d lab=a6}
C {lab_pin.sym} 2380 2800 0 0 {name=lsa7g lab=sensep}
C {lab_pin.sym} 2420 2830 0 0 {name=lsa7s lab=a7}
C {lab_pin.sym} 2420 2800 0 0 {name=lsa7b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2800 2800 0 0 {name=MSA8 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2820 2770 0 0 {name=lsa8d lab=a7}
C {lab_pin.sym} 2780 2800 0 0 {name=lsa8g lab=sensep}
C {lab_pin.sym} 2820 2830 0 0 {name=lsa8s lab=a8}
C {lab_pin.sym} 2820 2800 0 0 {name=lsa8b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3200 2800 0 0 {name=MSA9 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3220 2770 0 0 {name=lsa9d lab=a8}
C {lab_pin.sym} 3180 2800 0 0 {name=lsa9g lab=sensep}
C {lab_pin.sym} 3220 2830 0 0 {name=lsa9s lab=a9}
C {lab_pin.sym} 3220 2800 0 0 {name=lsa9b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3600 2800 0 0 {name=MSA10 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3620 2770 0 0 {name=lsa10d lab=a9}
C {lab_pin.sym} 3580 2800 0 0 {name=lsa10g lab=sensep}
C {lab_pin.sym} 3620 2830 0 0 {name=lsa10s lab=a10}
C {lab_pin.sym} 3620 2800 0 0 {name=lsa10b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4000 2800 0 0 {name=MSA11 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 4020 2770 0 0 {name=lsa11d lab=a10}
C {lab_pin.sym} 3980 2800 0 0 {name=lsa11g lab=sensep}
C {lab_pin.sym} 4020 2830 0 0 {name=lsa11s lab=ta}
C {lab_pin.sym} 4020 2800 0 0 {name=lsa11b lab=vss}
T {pair A sense side: eleven in series because 0.9 um is the longest native bin; W 16.8 at 40 uA gives gm/ID 4.0 at tt and 4.5 at ss_cold, so 1.13/(gm/ID) covers the 0.25 V swing} 4440 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 3200 0 0 {name=MRA1 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=lra1d lab=dref}
C {lab_pin.sym} -20 3200 0 0 {name=lra1g lab=vcm}
C {lab_pin.sym} 20 3230 0 0 {name=lra1s lab=ar1}
C {lab_pin.sym} 20 3200 0 0 {name=lra1b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 3200 0 0 {name=MRA2 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 3170 0 0 {name=lra2d lab=ar1}
C {lab_pin.sym} 380 3200 0 0 {name=lra2g lab=vcm}
C {lab_pin.sym} 420 3230 0 0 {name=lra2s lab=ar2}
C {lab_pin.sym} 420 3200 0 0 {name=lra2b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 3200 0 0 {name=MRA3 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 3170 0 0 {name=lra3d lab=ar2}
C {lab_pin.sym} 780 3200 0 0 {name=lra3g lab=vcm}
C {lab_pin.sym} 820 3230 0 0 {name=lra3s lab=ar3}
C {lab_pin.sym} 820 3200 0 0 {name=lra3b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 3200 0 0 {name=MRA4 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 0 {name=lra4d lab=ar3}
C {lab_pin.sym} 1180 3200 0 0 {name=lra4g lab=vcm}
C {lab_pin.sym} 1220 3230 0 0 {name=lra4s lab=ar4}
C {lab_pin.sym} 1220 3200 0 0 {name=lra4b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 3200 0 0 {name=MRA5 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 3170 0 0 {name=lra5d lab=ar4}
C {lab_pin.sym} 1580 3200 0 0 {name=lra5g lab=vcm}
C {lab_pin.sym} 1620 3230 0 0 {name=lra5s lab=ar5}
C {lab_pin.sym} 1620 3200 0 0 {name=lra5b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 3200 0 0 {name=MRA6 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 3170 0 0 {name=lra6d lab=ar5}
C {lab_pin.sym} 1980 3200 0 0 {name=lra6g lab=vcm}
C {lab_pin.sym} 2020 3230 0 0 {name=lra6s lab=ar6}
C {lab_pin.sym} 2020 3200 0 0 {name=lra6b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2400 3200 0 0 {name=MRA7 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2420 3170 0 0 {name=lra7d lab=ar6}
C {lab_pin.sym} 2380 3200 0 0 {name=lra7g lab=vcm}
C {lab_pin.sym} 2420 3230 0 0 {name=lra7s lab=ar7}
C {lab_pin.sym} 2420 3200 0 0 {name=lra7b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2800 3200 0 0 {name=MRA8 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2820 3170 0 0 {name=lra8d lab=ar7}
C {lab_pin.sym} 2780 3200 0 0 {name=lra8g lab=vcm}
C {lab_pin.sym} 2820 3230 0 0 {name=lra8s lab=ar8}
C {lab_pin.sym} 2820 3200 0 0 {name=lra8b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3200 3200 0 0 {name=MRA9 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3220 3170 0 0 {name=lra9d lab=ar8}
C {lab_pin.sym} 3180 3200 0 0 {name=lra9g lab=vcm}
C {lab_pin.sym} 3220 3230 0 0 {name=lra9s lab=ar9}
C {lab_pin.sym} 3220 3200 0 0 {name=lra9b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3600 3200 0 0 {name=MRA10 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3620 3170 0 0 {name=lra10d lab=ar9}
C {lab_pin.sym} 3580 3200 0 0 {name=lra10g lab=vcm}
C {lab_pin.sym} 3620 3230 0 0 {name=lra10s lab=ar10}
C {lab_pin.sym} 3620 3200 0 0 {name=lra10b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4000 3200 0 0 {name=MRA11 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 4020 3170 0 0 {name=lra11d lab=ar10}
C {lab_pin.sym} 3980 3200 0 0 {name=lra11g lab=vcm}
C {lab_pin.sym} 4020 3230 0 0 {name=lra11s lab=ta}
C {lab_pin.sym} 4020 3200 0 0 {name=lra11b lab=vss}
T {pair A reference side, matches the row above} 4440 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 3600 0 0 {name=MSB1 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=lsb1d lab=dcm}
C {lab_pin.sym} -20 3600 0 0 {name=lsb1g lab=sensen}
C {lab_pin.sym} 20 3630 0 0 {name=lsb1s lab=b1}
C {lab_pin.sym} 20 3600 0 0 {name=lsb1b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 3600 0 0 {name=MSB2 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 3570 0 0 {name=lsb2d lab=b1}
C {lab_pin.sym} 380 3600 0 0 {name=lsb2g lab=sensen}
C {lab_pin.sym} 420 3630 0 0 {name=lsb2s lab=b2}
C {lab_pin.sym} 420 3600 0 0 {name=lsb2b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 3600 0 0 {name=MSB3 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 3570 0 0 {name=lsb3d lab=b2}
C {lab_pin.sym} 780 3600 0 0 {name=lsb3g lab=sensen}
C {lab_pin.sym} 820 3630 0 0 {name=lsb3s lab=b3}
C {lab_pin.sym} 820 3600 0 0 {name=lsb3b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 3600 0 0 {name=MSB4 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 0 {name=lsb4d lab=b3}
C {lab_pin.sym} 1180 3600 0 0 {name=lsb4g lab=sensen}
C {lab_pin.sym} 1220 3630 0 0 {name=lsb4s lab=b4}
C {lab_pin.sym} 1220 3600 0 0 {name=lsb4b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 3600 0 0 {name=MSB5 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 3570 0 0 {name=lsb5d lab=b4}
C {lab_pin.sym} 1580 3600 0 0 {name=lsb5g lab=sensen}
C {lab_pin.sym} 1620 3630 0 0 {name=lsb5s lab=b5}
C {lab_pin.sym} 1620 3600 0 0 {name=lsb5b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 3600 0 0 {name=MSB6 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 3570 0 0 {name=lsb6d lab=b5}
C {lab_pin.sym} 1980 3600 0 0 {name=lsb6g lab=sensen}
C {lab_pin.sym} 2020 3630 0 0 {name=lsb6s lab=b6}
C {lab_pin.sym} 2020 3600 0 0 {name=lsb6b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2400 3600 0 0 {name=MSB7 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2420 3570 0 0 {name=lsb7d lab=b6}
C {lab_pin.sym} 2380 3600 0 0 {name=lsb7g lab=sensen}
C {lab_pin.sym} 2420 3630 0 0 {name=lsb7s lab=b7}
C {lab_pin.sym} 2420 3600 0 0 {name=lsb7b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2800 3600 0 0 {name=MSB8 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2820 3570 0 0 {name=lsb8d lab=b7}
C {lab_pin.sym} 2780 3600 0 0 {name=lsb8g lab=sensen}
C {lab_pin.sym} 2820 3630 0 0 {name=lsb8s lab=b8}
C {lab_pin.sym} 2820 3600 0 0 {name=lsb8b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3200 3600 0 0 {name=MSB9 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3220 3570 0 0 {name=lsb9d lab=b8}
C {lab_pin.sym} 3180 3600 0 0 {name=lsb9g lab=sensen}
C {lab_pin.sym} 3220 3630 0 0 {name=lsb9s lab=b9}
C {lab_pin.sym} 3220 3600 0 0 {name=lsb9b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3600 3600 0 0 {name=MSB10 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3620 3570 0 0 {name=lsb10d lab=b9}
C {lab_pin.sym} 3580 3600 0 0 {name=lsb10g lab=sensen}
C {lab_pin.sym} 3620 3630 0 0 {name=lsb10s lab=b10}
C {lab_pin.sym} 3620 3600 0 0 {name=lsb10b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4000 3600 0 0 {name=MSB11 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 4020 3570 0 0 {name=lsb11d lab=b10}
C {lab_pin.sym} 3980 3600 0 0 {name=lsb11g lab=sensen}
C {lab_pin.sym} 4020 3630 0 0 {name=lsb11s lab=tb}
C {lab_pin.sym} 4020 3600 0 0 {name=lsb11b lab=vss}
T {pair B sense side, matches pair A} 4440 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 4000 0 0 {name=MRB1 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 3970 0 0 {name=lrb1d lab=dref}
C {lab_pin.sym} -20 4000 0 0 {name=lrb1g lab=vcm}
C {lab_pin.sym} 20 4030 0 0 {name=lrb1s lab=br1}
C {lab_pin.sym} 20 4000 0 0 {name=lrb1b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 4000 0 0 {name=MRB2 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 3970 0 0 {name=lrb2d lab=br1}
C {lab_pin.sym} 380 4000 0 0 {name=lrb2g lab=vcm}
C {lab_pin.sym} 420 4030 0 0 {name=lrb2s lab=br2}
C {lab_pin.sym} 420 4000 0 0 {name=lrb2b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 4000 0 0 {name=MRB3 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 3970 0 0 {name=lrb3d lab=br2}
C {lab_pin.sym} 780 4000 0 0 {name=lrb3g lab=vcm}
C {lab_pin.sym} 820 4030 0 0 {name=lrb3s lab=br3}
C {lab_pin.sym} 820 4000 0 0 {name=lrb3b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 4000 0 0 {name=MRB4 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 3970 0 0 {name=lrb4d lab=br3}
C {lab_pin.sym} 1180 4000 0 0 {name=lrb4g lab=vcm}
C {lab_pin.sym} 1220 4030 0 0 {name=lrb4s lab=br4}
C {lab_pin.sym} 1220 4000 0 0 {name=lrb4b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 4000 0 0 {name=MRB5 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 3970 0 0 {name=lrb5d lab=br4}
C {lab_pin.sym} 1580 4000 0 0 {name=lrb5g lab=vcm}
C {lab_pin.sym} 1620 4030 0 0 {name=lrb5s lab=br5}
C {lab_pin.sym} 1620 4000 0 0 {name=lrb5b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 4000 0 0 {name=MRB6 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 3970 0 0 {name=lrb6d lab=br5}
C {lab_pin.sym} 1980 4000 0 0 {name=lrb6g lab=vcm}
C {lab_pin.sym} 2020 4030 0 0 {name=lrb6s lab=br6}
C {lab_pin.sym} 2020 4000 0 0 {name=lrb6b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2400 4000 0 0 {name=MRB7 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2420 3970 0 0 {name=lrb7d lab=br6}
C {lab_pin.sym} 2380 4000 0 0 {name=lrb7g lab=vcm}
C {lab_pin.sym} 2420 4030 0 0 {name=lrb7s lab=br7}
C {lab_pin.sym} 2420 4000 0 0 {name=lrb7b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2800 4000 0 0 {name=MRB8 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2820 3970 0 0 {name=lrb8d lab=br7}
C {lab_pin.sym} 2780 4000 0 0 {name=lrb8g lab=vcm}
C {lab_pin.sym} 2820 4030 0 0 {name=lrb8s lab=br8}
C {lab_pin.sym} 2820 4000 0 0 {name=lrb8b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3200 4000 0 0 {name=MRB9 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3220 3970 0 0 {name=lrb9d lab=br8}
C {lab_pin.sym} 3180 4000 0 0 {name=lrb9g lab=vcm}
C {lab_pin.sym} 3220 4030 0 0 {name=lrb9s lab=br9}
C {lab_pin.sym} 3220 4000 0 0 {name=lrb9b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3600 4000 0 0 {name=MRB10 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3620 3970 0 0 {name=lrb10d lab=br9}
C {lab_pin.sym} 3580 4000 0 0 {name=lrb10g lab=vcm}
C {lab_pin.sym} 3620 4030 0 0 {name=lrb10s lab=br10}
C {lab_pin.sym} 3620 4000 0 0 {name=lrb10b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4000 4000 0 0 {name=MRB11 L=0.9 W=16.8 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 4020 3970 0 0 {name=lrb11d lab=br10}
C {lab_pin.sym} 3980 4000 0 0 {name=lrb11g lab=vcm}
C {lab_pin.sym} 4020 4030 0 0 {name=lrb11s lab=tb}
C {lab_pin.sym} 4020 4000 0 0 {name=lrb11b lab=vss}
T {pair B reference side, matches pair A} 4440 3980 0 0 0.2 0.2 {}
T {COMPENSATION} -40 4400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4600 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 4570 0 0 {name=lc1a lab=s1p}
C {lab_pin.sym} 0 4630 0 0 {name=lc1b lab=zp}
T {Cc 1.46 pF, GBW gm1/(2 pi Cc) about 100 MHz} 60 4510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 4600 0 0 {name=C2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 4570 0 0 {name=lc2a lab=s1n}
C {lab_pin.sym} 400 4630 0 0 {name=lc2b lab=zn}
T {matches C1} 460 4510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 4600 0 0 {name=R1 L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 4570 0 0 {name=lr1a lab=zp}
C {lab_pin.sym} 800 4630 0 0 {name=lr1b lab=outp}
C {lab_pin.sym} 780 4600 0 0 {name=lr1c lab=vss}
T {Rz one 1 kOhm unit, above 1.25/gm2 = 0.28 kOhm} 860 4510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 4600 0 0 {name=R2 L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4570 0 0 {name=lr2a lab=zn}
C {lab_pin.sym} 1200 4630 0 0 {name=lr2b lab=outn}
C {lab_pin.sym} 1180 4600 0 0 {name=lr2c lab=vss}
T {matches R1} 1260 4510 0 0 0.2 0.2 {}
T {SWITCHED COMPENSATION} -40 4800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5000 0 0 {name=M49 L=0.35 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4970 0 0 {name=l49s lab=s1p}
C {lab_pin.sym} -20 5000 0 0 {name=l49g lab=lowgain_n}
C {lab_pin.sym} 20 5030 0 0 {name=l49d lab=wp}
C {lab_pin.sym} 20 5000 0 0 {name=l49b lab=vdd}
T {switch of the 14 dB Cc, on when lowgain_n is low; W 30 for 0.2 kOhm at tt, 0.7 kOhm at ss_cold; pfet lvt because s1p sits a stage-2 VSG below vdd, so a gate at vss gives a large VSG and a gate at vdd a negative one} 60 4910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 5000 0 0 {name=M50 L=0.35 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 4970 0 0 {name=l50s lab=s1n}
C {lab_pin.sym} 380 5000 0 0 {name=l50g lab=lowgain_n}
C {lab_pin.sym} 420 5030 0 0 {name=l50d lab=wn}
C {lab_pin.sym} 420 5000 0 0 {name=l50b lab=vdd}
T {matches M49} 460 4910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 5000 0 0 {name=C3 model=cap_mim_m3_1 W=24.6 L=24.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 4970 0 0 {name=lc3a lab=wp}
C {lab_pin.sym} 800 5030 0 0 {name=lc3b lab=z2p}
T {1.23 pF (0.83 Cc) beside C1 at a gain of 5, where the noise gain falls to 5.76; 1.83 Cc keeps the crossover of a gain of 10} 860 4910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 5000 0 0 {name=C4 model=cap_mim_m3_1 W=24.6 L=24.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 4970 0 0 {name=lc4a lab=wn}
C {lab_pin.sym} 1200 5030 0 0 {name=lc4b lab=z2n}
T {matches C3} 1260 4910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 5000 0 0 {name=R3 L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 4970 0 0 {name=lr3a lab=z2p}
C {lab_pin.sym} 1600 5030 0 0 {name=lr3b lab=outp}
C {lab_pin.sym} 1580 5000 0 0 {name=lr3c lab=vss}
T {one 1 kOhm unit like R1; with the switch's 0.2 kOhm at tt it makes Rz Cc/C3 = 1.2 kOhm} 1660 4910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 5000 0 0 {name=R4 L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 4970 0 0 {name=lr4a lab=z2n}
C {lab_pin.sym} 2000 5030 0 0 {name=lr4b lab=outn}
C {lab_pin.sym} 1980 5000 0 0 {name=lr4c lab=vss}
T {matches R3} 2060 4910 0 0 0.2 0.2 {}
T {INPUT CASCODES} -40 5200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 5400 0 0 {name=M51 L=0.5 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 5370 0 0 {name=l51d lab=s1p}
C {lab_pin.sym} -20 5400 0 0 {name=l51g lab=ncas}
C {lab_pin.sym} 20 5430 0 0 {name=l51s lab=x1p}
C {lab_pin.sym} 20 5400 0 0 {name=l51b lab=vss}
T {cascode of M1, so the pair's gds no longer sets stage 1's output resistance; lvt for headroom at ss_cold; W/L 200 keeps the pole at its source, with the drain of M1 on it, to about 1.4 deg of DM margin at tt} 60 5310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 5400 0 0 {name=M52 L=0.5 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 5370 0 0 {name=l52d lab=s1n}
C {lab_pin.sym} 380 5400 0 0 {name=l52g lab=ncas}
C {lab_pin.sym} 420 5430 0 0 {name=l52s lab=x1n}
C {lab_pin.sym} 420 5400 0 0 {name=l52b lab=vss}
T {matches M51} 460 5310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 5400 0 0 {name=M53 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 5370 0 0 {name=l53d lab=ncas}
C {lab_pin.sym} 780 5400 0 0 {name=l53g lab=ncas}
C {lab_pin.sym} 820 5430 0 0 {name=l53s lab=tail}
C {lab_pin.sym} 820 5400 0 0 {name=l53b lab=vss}
T {cascode bias diode on the tail, 2.5 uA; W/L 1/8 puts its VGS 0.3 to 0.4 V above the cascodes', so M1 keeps 0.27 to 0.40 V of VDS and the cascode at least 0.32 V at every corner, and the bias follows the input common mode} 860 5310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 5400 0 0 {name=M54 L=1.25 W=62.5 nf=1 ad=18.125 as=18.125 pd=125.58 ps=125.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 5370 0 0 {name=l54s lab=vdd}
C {lab_pin.sym} 1180 5400 0 0 {name=l54g lab=rep}
C {lab_pin.sym} 1220 5430 0 0 {name=l54d lab=ncas}
C {lab_pin.sym} 1220 5400 0 0 {name=l54b lab=vdd}
T {one finger of M46, 2.5 uA into M53} 1260 5310 0 0 0.2 0.2 {}
T {PLATE KEEPERS} -40 5600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 5800 0 0 {name=M55 L=0.9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 5770 0 0 {name=l55d lab=wp}
C {lab_pin.sym} -20 5800 0 0 {name=l55g lab=lowgain_n}
C {lab_pin.sym} 20 5830 0 0 {name=l55s lab=hold}
C {lab_pin.sym} 20 5800 0 0 {name=l55b lab=vss}
T {holds wp at hold while C3 is out; native so that it is on with the 0.38 V of VGS left at ff_hot; minimum size because it carries only leakage, and off at a gain of 5 with its gate at vss} 60 5710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 5800 0 0 {name=M56 L=0.9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 5770 0 0 {name=l56d lab=wn}
C {lab_pin.sym} 380 5800 0 0 {name=l56g lab=lowgain_n}
C {lab_pin.sym} 420 5830 0 0 {name=l56s lab=hold}
C {lab_pin.sym} 420 5800 0 0 {name=l56b lab=vss}
T {matches M55} 460 5710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 5800 0 0 {name=M57 L=1 W=14.3 nf=1 ad=4.147 as=4.147 pd=29.18 ps=29.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 5770 0 0 {name=l57s lab=vdd}
C {lab_pin.sym} 780 5800 0 0 {name=l57g lab=hold}
C {lab_pin.sym} 820 5830 0 0 {name=l57d lab=hold}
C {lab_pin.sym} 820 5800 0 0 {name=l57b lab=vdd}
T {replica of M13 at 5 uA and its current density, so hold sits within 15 mV of s1p and s1n at every corner} 860 5710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 5800 0 0 {name=M58 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 5770 0 0 {name=l58d lab=hold}
C {lab_pin.sym} 1180 5800 0 0 {name=l58g lab=ib}
C {lab_pin.sym} 1220 5830 0 0 {name=l58s lab=vss}
C {lab_pin.sym} 1220 5800 0 0 {name=l58b lab=vss}
T {5 uA into M57, an eighth of M4} 1260 5710 0 0 0.2 0.2 {}
