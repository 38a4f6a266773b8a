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
T {STAGE 1 AND BIAS MIRRORS} -40 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=4 W=280 nf=1 ad=81.2 as=81.2 pd=560.58 ps=560.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1d lab=s1p}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l1s lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l1b lab=vss}
T {gm/ID 18.6 at 50 uA with the source 0.35 V above vss, gm1 0.93 mS for noise; lvt for tail headroom; L 4 for gain and 1/f noise} 60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=4 W=280 nf=1 ad=81.2 as=81.2 pd=560.58 ps=560.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l2d lab=s1n}
C {lab_pin.sym} 380 0 0 0 {name=l2g lab=inn}
C {lab_pin.sym} 420 30 0 0 {name=l2s lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l2b lab=vss}
T {matches M1} 460 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=4 W=200 nf=1 ad=58.0 as=58.0 pd=400.58 ps=400.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l3d lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l3g lab=ib}
C {lab_pin.sym} 820 30 0 0 {name=l3s lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l3b lab=vss}
T {tail 100 uA, 10 times M4} 860 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l4d lab=ib}
C {lab_pin.sym} 1180 0 0 0 {name=l4g lab=ib}
C {lab_pin.sym} 1220 30 0 0 {name=l4s lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l4b lab=vss}
T {ib diode, 10 uA; L 4 because its mismatch moves the CM set point} 1260 -90 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M6 L=12 W=361.7 nf=1 ad=104.9 as=104.9 pd=723.98 ps=723.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l6s lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l6g lab=pfix}
C {lab_pin.sym} 20 430 0 0 {name=l6d lab=s1p}
C {lab_pin.sym} 20 400 0 0 {name=l6b lab=vdd}
T {fixed load 30 uA, L 12 for gain; W trimmed from 1.5 times M10 to centre the output CM at tt} 60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=M7 L=12 W=361.7 nf=1 ad=104.9 as=104.9 pd=723.98 ps=723.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l7s lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l7g lab=pfix}
C {lab_pin.sym} 420 430 0 0 {name=l7d lab=s1n}
C {lab_pin.sym} 420 400 0 0 {name=l7b lab=vdd}
T {matches M6} 460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=M8 L=3 W=120 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l8s lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l8g lab=dcm}
C {lab_pin.sym} 820 430 0 0 {name=l8d lab=s1p}
C {lab_pin.sym} 820 400 0 0 {name=l8b lab=vdd}
T {controlled load 20 uA, half of M11; L 3 for gain, longer lowers the diode pole toward the CM crossover} 860 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=M9 L=3 W=120 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l9s lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l9g lab=dcm}
C {lab_pin.sym} 1220 430 0 0 {name=l9d lab=s1n}
C {lab_pin.sym} 1220 400 0 0 {name=l9b lab=vdd}
T {matches M8} 1260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=M10 L=12 W=240 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l10s lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l10g lab=pfix}
C {lab_pin.sym} 1620 430 0 0 {name=l10d lab=pfix}
C {lab_pin.sym} 1620 400 0 0 {name=l10b lab=vdd}
T {fixed-load diode, 20 uA; L 12 like M6, its error shifts both loads} 1660 310 0 0 0.2 0.2 {}
T {CMFB DIODES AND STAGE 2} -40 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M11 L=3 W=240 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l11s lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l11g lab=dcm}
C {lab_pin.sym} 20 830 0 0 {name=l11d lab=dcm}
C {lab_pin.sym} 20 800 0 0 {name=l11b lab=vdd}
T {output-side diode, 40 uA; W 240 keeps dcm high enough for the sense stacks at ss_cold} 60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=M12 L=3 W=240 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l12s lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l12g lab=dref}
C {lab_pin.sym} 420 830 0 0 {name=l12d lab=dref}
C {lab_pin.sym} 420 800 0 0 {name=l12b lab=vdd}
T {reference-side diode, matches M11} 460 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=M13 L=1 W=1000 nf=1 ad=290 as=290 pd=2000.58 ps=2000.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l13s lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l13g lab=s1p}
C {lab_pin.sym} 820 830 0 0 {name=l13d lab=outp}
C {lab_pin.sym} 820 800 0 0 {name=l13b lab=vdd}
T {350 uA at gm/ID 12.8, gm2 4.5 mS; L 1 for gain and a VSG that keeps the loads saturated at ff_hot} 860 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=M14 L=1 W=1000 nf=1 ad=290 as=290 pd=2000.58 ps=2000.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l14s lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l14g lab=s1n}
C {lab_pin.sym} 1220 830 0 0 {name=l14d lab=outn}
C {lab_pin.sym} 1220 800 0 0 {name=l14b lab=vdd}
T {matches M13} 1260 710 0 0 0.2 0.2 {}
T {STAGE 2 SINKS AND CMFB TAILS} -40 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M15 L=1 W=302 nf=1 ad=87.58 as=87.58 pd=604.58 ps=604.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l15d lab=outp}
C {lab_pin.sym} -20 1200 0 0 {name=l15g lab=ib}
C {lab_pin.sym} 20 1230 0 0 {name=l15s lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l15b lab=vss}
T {sink 350 uA at gm/ID 16.6; L 1 against the L 4 diode, so W is set from the simulated current} 60 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M16 L=1 W=302 nf=1 ad=87.58 as=87.58 pd=604.58 ps=604.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l16d lab=outn}
C {lab_pin.sym} 380 1200 0 0 {name=l16g lab=ib}
C {lab_pin.sym} 420 1230 0 0 {name=l16s lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l16b lab=vss}
T {matches M15} 460 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M17 L=4 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l17d lab=ta}
C {lab_pin.sym} 780 1200 0 0 {name=l17g lab=ib}
C {lab_pin.sym} 820 1230 0 0 {name=l17s lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l17b lab=vss}
T {pair A tail 40 uA, 4 times M4} 860 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M18 L=4 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l18d lab=tb}
C {lab_pin.sym} 1180 1200 0 0 {name=l18g lab=ib}
C {lab_pin.sym} 1220 1230 0 0 {name=l18s lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l18b lab=vss}
T {pair B tail, matches M17} 1260 1110 0 0 0.2 0.2 {}
T {CMFB SENSE STACKS} -40 1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1600 0 0 {name=M19 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l19d lab=dcm}
C {lab_pin.sym} -20 1600 0 0 {name=l19g lab=sensep}
C {lab_pin.sym} 20 1630 0 0 {name=l19s lab=a1}
C {lab_pin.sym} 20 1600 0 0 {name=l19b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 1600 0 0 {name=M20 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l20d lab=a1}
C {lab_pin.sym} 380 1600 0 0 {name=l20g lab=sensep}
C {lab_pin.sym} 420 1630 0 0 {name=l20s lab=a2}
C {lab_pin.sym} 420 1600 0 0 {name=l20b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 1600 0 0 {name=M21 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l21d lab=a2}
C {lab_pin.sym} 780 1600 0 0 {name=l21g lab=sensep}
C {lab_pin.sym} 820 1630 0 0 {name=l21s lab=a3}
C {lab_pin.sym} 820 1600 0 0 {name=l21b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 1600 0 0 {name=M22 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l22d lab=a3}
C {lab_pin.sym} 1180 1600 0 0 {name=l22g lab=sensep}
C {lab_pin.sym} 1220 1630 0 0 {name=l22s lab=a4}
C {lab_pin.sym} 1220 1600 0 0 {name=l22b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 1600 0 0 {name=M23 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l23d lab=a4}
C {lab_pin.sym} 1580 1600 0 0 {name=l23g lab=sensep}
C {lab_pin.sym} 1620 1630 0 0 {name=l23s lab=a5}
C {lab_pin.sym} 1620 1600 0 0 {name=l23b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 1600 0 0 {name=M24 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l24d lab=a5}
C {lab_pin.sym} 1980 1600 0 0 {name=l24g lab=sensep}
C {lab_pin.sym} 2020 1630 0 0 {name=l24s lab=ta}
C {lab_pin.sym} 2020 1600 0 0 {name=l24b lab=vss}
T {pair A sense side: six in series because 0.9 um is the longest native bin; W 8.4 gives gm/ID 5.4 at 20 uA for the stack} 2440 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 2000 0 0 {name=M25 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l25d lab=dref}
C {lab_pin.sym} -20 2000 0 0 {name=l25g lab=vcm}
C {lab_pin.sym} 20 2030 0 0 {name=l25s lab=ar1}
C {lab_pin.sym} 20 2000 0 0 {name=l25b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 2000 0 0 {name=M26 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l26d lab=ar1}
C {lab_pin.sym} 380 2000 0 0 {name=l26g lab=vcm}
C {lab_pin.sym} 420 2030 0 0 {name=l26s lab=ar2}
C {lab_pin.sym} 420 2000 0 0 {name=l26b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 2000 0 0 {name=M27 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l27d lab=ar2}
C {lab_pin.sym} 780 2000 0 0 {name=l27g lab=vcm}
C {lab_pin.sym} 820 2030 0 0 {name=l27s lab=ar3}
C {lab_pin.sym} 820 2000 0 0 {name=l27b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 2000 0 0 {name=M28 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l28d lab=ar3}
C {lab_pin.sym} 1180 2000 0 0 {name=l28g lab=vcm}
C {lab_pin.sym} 1220 2030 0 0 {name=l28s lab=ar4}
C {lab_pin.sym} 1220 2000 0 0 {name=l28b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 2000 0 0 {name=M29 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l29d lab=ar4}
C {lab_pin.sym} 1580 2000 0 0 {name=l29g lab=vcm}
C {lab_pin.sym} 1620 2030 0 0 {name=l29s lab=ar5}
C {lab_pin.sym} 1620 2000 0 0 {name=l29b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 2000 0 0 {name=M30 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=l30d lab=ar5}
C {lab_pin.sym} 1980 2000 0 0 {name=l30g lab=vcm}
C {lab_pin.sym} 2020 2030 0 0 {name=l30s lab=ta}
C {lab_pin.sym} 2020 2000 0 0 {name=l30b lab=vss}
T {pair A reference side, matches the row above} 2440 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 2400 0 0 {name=M31 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l31d lab=dcm}
C {lab_pin.sym} -20 2400 0 0 {name=l31g lab=sensen}
C {lab_pin.sym} 20 2430 0 0 {name=l31s lab=b1}
C {lab_pin.sym} 20 2400 0 0 {name=l31b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 2400 0 0 {name=M32 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l32d lab=b1}
C {lab_pin.sym} 380 2400 0 0 {name=l32g lab=sensen}
C {lab_pin.sym} 420 2430 0 0 {name=l32s lab=b2}
C {lab_pin.sym} 420 2400 0 0 {name=l32b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 2400 0 0 {name=M33 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l33d lab=b2}
C {lab_pin.sym} 780 2400 0 0 {name=l33g lab=sensen}
C {lab_pin.sym} 820 2430 0 0 {name=l33s lab=b3}
C {lab_pin.sym} 820 2400 0 0 {name=l33b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 2400 0 0 {name=M34 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l34d lab=b3}
C {lab_pin.sym} 1180 2400 0 0 {name=l34g lab=sensen}
C {lab_pin.sym} 1220 2430 0 0 {name=l34s lab=b4}
C {lab_pin.sym} 1220 2400 0 0 {name=l34b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 2400 0 0 {name=M35 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l35d lab=b4}
C {lab_pin.sym} 1580 2400 0 0 {name=l35g lab=sensen}
C {lab_pin.sym} 1620 2430 0 0 {name=l35s lab=b5}
C {lab_pin.sym} 1620 2400 0 0 {name=l35b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 2400 0 0 {name=M36 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l36d lab=b5}
C {lab_pin.sym} 1980 2400 0 0 {name=l36g lab=sensen}
C {lab_pin.sym} 2020 2430 0 0 {name=l36s lab=tb}
C {lab_pin.sym} 2020 2400 0 0 {name=l36b lab=vss}
T {pair B sense side, matches pair A} 2440 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 2800 0 0 {name=M37 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l37d lab=dref}
C {lab_pin.sym} -20 2800 0 0 {name=l37g lab=vcm}
C {lab_pin.sym} 20 2830 0 0 {name=l37s lab=br1}
C {lab_pin.sym} 20 2800 0 0 {name=l37b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 2800 0 0 {name=M38 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=l38d lab=br1}
C {lab_pin.sym} 380 2800 0 0 {name=l38g lab=vcm}
C {lab_pin.sym} 420 2830 0 0 {name=l38s lab=br2}
C {lab_pin.sym} 420 2800 0 0 {name=l38b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 2800 0 0 {name=M39 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 2770 0 0 {name=l39d lab=br2}
C {lab_pin.sym} 780 2800 0 0 {name=l39g lab=vcm}
C {lab_pin.sym} 820 2830 0 0 {name=l39s lab=br3}
C {lab_pin.sym} 820 2800 0 0 {name=l39b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 2800 0 0 {name=M40 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=l40d lab=br3}
C {lab_pin.sym} 1180 2800 0 0 {name=l40g lab=vcm}
C {lab_pin.sym} 1220 2830 0 0 {name=l40s lab=br4}
C {lab_pin.sym} 1220 2800 0 0 {name=l40b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 2800 0 0 {name=M41 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 0 {name=l41d lab=br4}
C {lab_pin.sym} 1580 2800 0 0 {name=l41g lab=vcm}
C {lab_pin.sym} 1620 2830 0 0 {name=l41s lab=br5}
C {lab_pin.sym} 1620 2800 0 0 {name=l41b lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 2800 0 0 {name=M42 L=0.9 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 0 {name=l42d lab=br5}
C {lab_pin.sym} 1980 2800 0 0 {name=l42g lab=vcm}
C {lab_pin.sym} 2020 2830 0 0 {name=l42s lab=tb}
C {lab_pin.sym} 2020 2800 0 0 {name=l42b lab=vss}
T {pair B reference side, matches pair A} 2440 2780 0 0 0.2 0.2 {}
T {COMPENSATION} -40 3000 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3200 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3170 0 0 {name=lc1a lab=s1p}
C {lab_pin.sym} 0 3230 0 0 {name=lc1b lab=zp}
T {Cc 1.46 pF, GBW gm1/(2 pi Cc) about 100 MHz} 60 3110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3200 0 0 {name=C2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 3170 0 0 {name=lc2a lab=s1n}
C {lab_pin.sym} 400 3230 0 0 {name=lc2b lab=zn}
T {matches C1} 460 3110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 3200 0 0 {name=R1 L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 3170 0 0 {name=lr1a lab=zp}
C {lab_pin.sym} 800 3230 0 0 {name=lr1b lab=outp}
C {lab_pin.sym} 780 3200 0 0 {name=lr1c lab=vss}
T {Rz one 1 kOhm unit, above 1.25/gm2 = 0.28 kOhm} 860 3110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 3200 0 0 {name=R2 L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3170 0 0 {name=lr2a lab=zn}
C {lab_pin.sym} 1200 3230 0 0 {name=lr2b lab=outn}
C {lab_pin.sym} 1180 3200 0 0 {name=lr2c lab=vss}
T {matches R1} 1260 3110 0 0 0.2 0.2 {}
