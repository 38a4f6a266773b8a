v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -640 -120 0 0 0.3 0.3 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 100 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 200 0 0 {name=p3 lab=vcm}
C {iopin.sym} -600 300 0 0 {name=p4 lab=ib}
C {iopin.sym} -600 400 0 0 {name=p5 lab=iu}
C {iopin.sym} -600 500 0 0 {name=p6 lab=drive}
C {iopin.sym} -600 600 0 0 {name=p7 lab=gate}
T {ERROR AMPLIFIER} -40 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=dm}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=dm}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {mirror load, lvt because a pfet_01v8 diode leaves the pair no headroom at ss_cold} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M4 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=dm}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=drive}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {matches M3} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=dm}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=rtop}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
T {string side, 1.25 uA} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M2 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l13 lab=drive}
C {lab_pin.sym} 380 400 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} 420 430 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 420 400 0 0 {name=l16 lab=vss}
T {matches M1} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 380 800 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 420 830 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l20 lab=vss}
T {quarter of ib, low gm keeps the loop slow} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M6 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l21 lab=ib}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 20 830 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l24 lab=vss}
T {ends the 10 uA of ib} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l26 lab=drive}
T {dominant pole on drive, to vdd for supply rejection} 840 -60 0 0 0.2 0.2 {}
T {PASS AND COPY} 1160 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M7 L=4 W=28 nf=14 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l28 lab=gate}
C {lab_pin.sym} 1220 30 0 0 {name=l29 lab=rtop}
C {lab_pin.sym} 1220 0 0 0 {name=l30 lab=vdd}
T {carries the 24 uA string current, fourteen 2 um fingers to match M8, L = 4 so that the higher VSD of M8 matters less} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M8 L=4 W=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l32 lab=gate}
C {lab_pin.sym} 1620 30 0 0 {name=l33 lab=copy}
C {lab_pin.sym} 1620 0 0 0 {name=l34 lab=vdd}
T {1/7 of M7 in the same 2 um fingers, copy for the Iu mirror} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=M9_1 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l501 lab=copy}
C {lab_pin.sym} 1180 1400 0 0 {name=l502 lab=copy}
C {lab_pin.sym} 1220 1430 0 0 {name=l503 lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l504 lab=vss}
T {fourteen separate copies of M10, so the ratio holds at every corner} 1260 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1400 0 0 {name=M9_2 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l505 lab=copy}
C {lab_pin.sym} 1380 1400 0 0 {name=l506 lab=copy}
C {lab_pin.sym} 1420 1430 0 0 {name=l507 lab=vss}
C {lab_pin.sym} 1420 1400 0 0 {name=l508 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=M9_3 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l509 lab=copy}
C {lab_pin.sym} 1580 1400 0 0 {name=l510 lab=copy}
C {lab_pin.sym} 1620 1430 0 0 {name=l511 lab=vss}
C {lab_pin.sym} 1620 1400 0 0 {name=l512 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=M9_4 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l513 lab=copy}
C {lab_pin.sym} 1780 1400 0 0 {name=l514 lab=copy}
C {lab_pin.sym} 1820 1430 0 0 {name=l515 lab=vss}
C {lab_pin.sym} 1820 1400 0 0 {name=l516 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=M9_5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l517 lab=copy}
C {lab_pin.sym} 1980 1400 0 0 {name=l518 lab=copy}
C {lab_pin.sym} 2020 1430 0 0 {name=l519 lab=vss}
C {lab_pin.sym} 2020 1400 0 0 {name=l520 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1400 0 0 {name=M9_6 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 0 {name=l521 lab=copy}
C {lab_pin.sym} 2180 1400 0 0 {name=l522 lab=copy}
C {lab_pin.sym} 2220 1430 0 0 {name=l523 lab=vss}
C {lab_pin.sym} 2220 1400 0 0 {name=l524 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1400 0 0 {name=M9_7 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 0 {name=l525 lab=copy}
C {lab_pin.sym} 2380 1400 0 0 {name=l526 lab=copy}
C {lab_pin.sym} 2420 1430 0 0 {name=l527 lab=vss}
C {lab_pin.sym} 2420 1400 0 0 {name=l528 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1400 0 0 {name=M9_8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 0 {name=l529 lab=copy}
C {lab_pin.sym} 2580 1400 0 0 {name=l530 lab=copy}
C {lab_pin.sym} 2620 1430 0 0 {name=l531 lab=vss}
C {lab_pin.sym} 2620 1400 0 0 {name=l532 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1400 0 0 {name=M9_9 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 0 {name=l533 lab=copy}
C {lab_pin.sym} 2780 1400 0 0 {name=l534 lab=copy}
C {lab_pin.sym} 2820 1430 0 0 {name=l535 lab=vss}
C {lab_pin.sym} 2820 1400 0 0 {name=l536 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1400 0 0 {name=M9_10 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1370 0 0 {name=l537 lab=copy}
C {lab_pin.sym} 2980 1400 0 0 {name=l538 lab=copy}
C {lab_pin.sym} 3020 1430 0 0 {name=l539 lab=vss}
C {lab_pin.sym} 3020 1400 0 0 {name=l540 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1400 0 0 {name=M9_11 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1370 0 0 {name=l541 lab=copy}
C {lab_pin.sym} 3180 1400 0 0 {name=l542 lab=copy}
C {lab_pin.sym} 3220 1430 0 0 {name=l543 lab=vss}
C {lab_pin.sym} 3220 1400 0 0 {name=l544 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1400 0 0 {name=M9_12 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1370 0 0 {name=l545 lab=copy}
C {lab_pin.sym} 3380 1400 0 0 {name=l546 lab=copy}
C {lab_pin.sym} 3420 1430 0 0 {name=l547 lab=vss}
C {lab_pin.sym} 3420 1400 0 0 {name=l548 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1400 0 0 {name=M9_13 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1370 0 0 {name=l549 lab=copy}
C {lab_pin.sym} 3580 1400 0 0 {name=l550 lab=copy}
C {lab_pin.sym} 3620 1430 0 0 {name=l551 lab=vss}
C {lab_pin.sym} 3620 1400 0 0 {name=l552 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3800 1400 0 0 {name=M9_14 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 1370 0 0 {name=l553 lab=copy}
C {lab_pin.sym} 3780 1400 0 0 {name=l554 lab=copy}
C {lab_pin.sym} 3820 1430 0 0 {name=l555 lab=vss}
C {lab_pin.sym} 3820 1400 0 0 {name=l556 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M10_1 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l601 lab=iu}
C {lab_pin.sym} 1980 400 0 0 {name=l602 lab=copy}
C {lab_pin.sym} 2020 430 0 0 {name=l603 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l604 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=M10_2 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l605 lab=iu}
C {lab_pin.sym} 2180 400 0 0 {name=l606 lab=copy}
C {lab_pin.sym} 2220 430 0 0 {name=l607 lab=vss}
C {lab_pin.sym} 2220 400 0 0 {name=l608 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M10_3 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l609 lab=iu}
C {lab_pin.sym} 2380 400 0 0 {name=l610 lab=copy}
C {lab_pin.sym} 2420 430 0 0 {name=l611 lab=vss}
C {lab_pin.sym} 2420 400 0 0 {name=l612 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=M10_4 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 370 0 0 {name=l613 lab=iu}
C {lab_pin.sym} 2580 400 0 0 {name=l614 lab=copy}
C {lab_pin.sym} 2620 430 0 0 {name=l615 lab=vss}
C {lab_pin.sym} 2620 400 0 0 {name=l616 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=M10_5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l617 lab=iu}
C {lab_pin.sym} 2780 400 0 0 {name=l618 lab=copy}
C {lab_pin.sym} 2820 430 0 0 {name=l619 lab=vss}
C {lab_pin.sym} 2820 400 0 0 {name=l620 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=M10_6 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l621 lab=iu}
C {lab_pin.sym} 2980 400 0 0 {name=l622 lab=copy}
C {lab_pin.sym} 3020 430 0 0 {name=l623 lab=vss}
C {lab_pin.sym} 3020 400 0 0 {name=l624 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=M10_7 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 370 0 0 {name=l625 lab=iu}
C {lab_pin.sym} 3180 400 0 0 {name=l626 lab=copy}
C {lab_pin.sym} 3220 430 0 0 {name=l627 lab=vss}
C {lab_pin.sym} 3220 400 0 0 {name=l628 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 400 0 0 {name=M10_8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 370 0 0 {name=l629 lab=iu}
C {lab_pin.sym} 3380 400 0 0 {name=l630 lab=copy}
C {lab_pin.sym} 3420 430 0 0 {name=l631 lab=vss}
C {lab_pin.sym} 3420 400 0 0 {name=l632 lab=vss}
T {8 copies of M9_1 to M9_14, one for each unit of the bias diode in trim_dac, so that iu settles before the search} 2060 340 0 0 0.2 0.2 {}
T {STRING OF RIN UNITS} 2360 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 0 0 0 {name=R1 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l43 lab=rtop}
C {lab_pin.sym} 2400 30 0 0 {name=l44 lab=r1}
C {lab_pin.sym} 2380 0 0 0 {name=l45 lab=vss}
T {36 Rin units set 24 uA at vcm, the same unit as Rin and Rf so Iu Rin holds} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 0 0 0 {name=R2 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l46 lab=r1}
C {lab_pin.sym} 2600 30 0 0 {name=l47 lab=r2}
C {lab_pin.sym} 2580 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2800 0 0 0 {name=R3 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l49 lab=r2}
C {lab_pin.sym} 2800 30 0 0 {name=l50 lab=r3}
C {lab_pin.sym} 2780 0 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 0 0 0 {name=R4 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l52 lab=r3}
C {lab_pin.sym} 3000 30 0 0 {name=l53 lab=r4}
C {lab_pin.sym} 2980 0 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3200 0 0 0 {name=R5 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l55 lab=r4}
C {lab_pin.sym} 3200 30 0 0 {name=l56 lab=r5}
C {lab_pin.sym} 3180 0 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3400 0 0 0 {name=R6 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3400 -30 0 0 {name=l58 lab=r5}
C {lab_pin.sym} 3400 30 0 0 {name=l59 lab=r6}
C {lab_pin.sym} 3380 0 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3600 0 0 0 {name=R7 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 -30 0 0 {name=l61 lab=r6}
C {lab_pin.sym} 3600 30 0 0 {name=l62 lab=r7}
C {lab_pin.sym} 3580 0 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3800 0 0 0 {name=R8 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3800 -30 0 0 {name=l64 lab=r7}
C {lab_pin.sym} 3800 30 0 0 {name=l65 lab=r8}
C {lab_pin.sym} 3780 0 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 4000 0 0 0 {name=R9 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 -30 0 0 {name=l67 lab=r8}
C {lab_pin.sym} 4000 30 0 0 {name=l68 lab=r9}
C {lab_pin.sym} 3980 0 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 4200 0 0 0 {name=R10 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 4200 -30 0 0 {name=l70 lab=r9}
C {lab_pin.sym} 4200 30 0 0 {name=l71 lab=r10}
C {lab_pin.sym} 4180 0 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 4400 0 0 0 {name=R11 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 4400 -30 0 0 {name=l73 lab=r10}
C {lab_pin.sym} 4400 30 0 0 {name=l74 lab=r11}
C {lab_pin.sym} 4380 0 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 4600 0 0 0 {name=R12 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 4600 -30 0 0 {name=l76 lab=r11}
C {lab_pin.sym} 4600 30 0 0 {name=l77 lab=r12}
C {lab_pin.sym} 4580 0 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 300 0 0 {name=R13 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 270 0 0 {name=l79 lab=r12}
C {lab_pin.sym} 2400 330 0 0 {name=l80 lab=r13}
C {lab_pin.sym} 2380 300 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 300 0 0 {name=R14 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 270 0 0 {name=l82 lab=r13}
C {lab_pin.sym} 2600 330 0 0 {name=l83 lab=r14}
C {lab_pin.sym} 2580 300 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2800 300 0 0 {name=R15 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 270 0 0 {name=l85 lab=r14}
C {lab_pin.sym} 2800 330 0 0 {name=l86 lab=r15}
C {lab_pin.sym} 2780 300 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 300 0 0 {name=R16 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 270 0 0 {name=l88 lab=r15}
C {lab_pin.sym} 3000 330 0 0 {name=l89 lab=r16}
C {lab_pin.sym} 2980 300 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3200 300 0 0 {name=R17 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 270 0 0 {name=l91 lab=r16}
C {lab_pin.sym} 3200 330 0 0 {name=l92 lab=r17}
C {lab_pin.sym} 3180 300 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3400 300 0 0 {name=R18 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3400 270 0 0 {name=l94 lab=r17}
C {lab_pin.sym} 3400 330 0 0 {name=l95 lab=r18}
C {lab_pin.sym} 3380 300 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3600 300 0 0 {name=R19 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 270 0 0 {name=l97 lab=r18}
C {lab_pin.sym} 3600 330 0 0 {name=l98 lab=r19}
C {lab_pin.sym} 3580 300 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3800 300 0 0 {name=R20 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3800 270 0 0 {name=l100 lab=r19}
C {lab_pin.sym} 3800 330 0 0 {name=l101 lab=r20}
C {lab_pin.sym} 3780 300 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 4000 300 0 0 {name=R21 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 270 0 0 {name=l103 lab=r20}
C {lab_pin.sym} 4000 330 0 0 {name=l104 lab=r21}
C {lab_pin.sym} 3980 300 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 4200 300 0 0 {name=R22 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 4200 270 0 0 {name=l106 lab=r21}
C {lab_pin.sym} 4200 330 0 0 {name=l107 lab=r22}
C {lab_pin.sym} 4180 300 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 4400 300 0 0 {name=R23 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 4400 270 0 0 {name=l109 lab=r22}
C {lab_pin.sym} 4400 330 0 0 {name=l110 lab=r23}
C {lab_pin.sym} 4380 300 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 4600 300 0 0 {name=R24 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 4600 270 0 0 {name=l112 lab=r23}
C {lab_pin.sym} 4600 330 0 0 {name=l113 lab=r24}
C {lab_pin.sym} 4580 300 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 600 0 0 {name=R25 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 570 0 0 {name=l115 lab=r24}
C {lab_pin.sym} 2400 630 0 0 {name=l116 lab=r25}
C {lab_pin.sym} 2380 600 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 600 0 0 {name=R26 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 570 0 0 {name=l118 lab=r25}
C {lab_pin.sym} 2600 630 0 0 {name=l119 lab=r26}
C {lab_pin.sym} 2580 600 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2800 600 0 0 {name=R27 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 570 0 0 {name=l121 lab=r26}
C {lab_pin.sym} 2800 630 0 0 {name=l122 lab=r27}
C {lab_pin.sym} 2780 600 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 600 0 0 {name=R28 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 570 0 0 {name=l124 lab=r27}
C {lab_pin.sym} 3000 630 0 0 {name=l125 lab=r28}
C {lab_pin.sym} 2980 600 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3200 600 0 0 {name=R29 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 570 0 0 {name=l127 lab=r28}
C {lab_pin.sym} 3200 630 0 0 {name=l128 lab=r29}
C {lab_pin.sym} 3180 600 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3400 600 0 0 {name=R30 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3400 570 0 0 {name=l130 lab=r29}
C {lab_pin.sym} 3400 630 0 0 {name=l131 lab=r30}
C {lab_pin.sym} 3380 600 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3600 600 0 0 {name=R31 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 570 0 0 {name=l133 lab=r30}
C {lab_pin.sym} 3600 630 0 0 {name=l134 lab=r31}
C {lab_pin.sym} 3580 600 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3800 600 0 0 {name=R32 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3800 570 0 0 {name=l136 lab=r31}
C {lab_pin.sym} 3800 630 0 0 {name=l137 lab=r32}
C {lab_pin.sym} 3780 600 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 4000 600 0 0 {name=R33 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 570 0 0 {name=l139 lab=r32}
C {lab_pin.sym} 4000 630 0 0 {name=l140 lab=r33}
C {lab_pin.sym} 3980 600 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 4200 600 0 0 {name=R34 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 4200 570 0 0 {name=l142 lab=r33}
C {lab_pin.sym} 4200 630 0 0 {name=l143 lab=r34}
C {lab_pin.sym} 4180 600 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 4400 600 0 0 {name=R35 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 4400 570 0 0 {name=l145 lab=r34}
C {lab_pin.sym} 4400 630 0 0 {name=l146 lab=r35}
C {lab_pin.sym} 4380 600 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 4600 600 0 0 {name=R36 L=17 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 4600 570 0 0 {name=l148 lab=r35}
C {lab_pin.sym} 4600 630 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 4580 600 0 0 {name=l150 lab=vss}
T {ESTIMATED WIRE LOADS} 1160 860 0 0 0.3 0.3 {}
C {capa.sym} 1200 1000 0 0 {name=C2 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1200 970 0 0 {name=l151 lab=drive}
C {lab_pin.sym} 1200 1030 0 0 {name=l152 lab=vss}
C {capa.sym} 1400 1000 0 0 {name=C3 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1400 970 0 0 {name=l153 lab=gate}
C {lab_pin.sym} 1400 1030 0 0 {name=l154 lab=vss}
C {capa.sym} 1600 1000 0 0 {name=C4 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1600 970 0 0 {name=l155 lab=rtop}
C {lab_pin.sym} 1600 1030 0 0 {name=l156 lab=vss}
C {capa.sym} 1800 1000 0 0 {name=C5 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1800 970 0 0 {name=l157 lab=copy}
C {lab_pin.sym} 1800 1030 0 0 {name=l158 lab=vss}
C {capa.sym} 2000 1000 0 0 {name=C6 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2000 970 0 0 {name=l159 lab=iu}
C {lab_pin.sym} 2000 1030 0 0 {name=l160 lab=vss}
C {capa.sym} 2200 1000 0 0 {name=C7 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2200 970 0 0 {name=l161 lab=dm}
C {lab_pin.sym} 2200 1030 0 0 {name=l162 lab=vss}
