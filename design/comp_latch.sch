v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -640 -120 0 0 0.3 0.3 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 100 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 200 0 0 {name=p3 lab=inp}
C {iopin.sym} -600 300 0 0 {name=p4 lab=inn}
C {iopin.sym} -600 400 0 0 {name=p5 lab=clk}
C {iopin.sym} -600 500 0 0 {name=p6 lab=q}
T {CLOCK INVERTER} 2360 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MI2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 2420 30 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} 2420 0 0 0 {name=l4 lab=vdd}
T {evaluates while clk is low} 2460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MI1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 2380 400 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 2420 430 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 2420 400 0 0 {name=l8 lab=vss}
T {minimum, drives M0 and the reset gates} 2460 340 0 0 0.2 0.2 {}
T {STRONGARM} -40 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M9 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=x1}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vdd}
T {resets x1 high} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M7 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=a}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=vdd}
T {resets a high} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=b}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=a}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
T {regeneration, fast at minimum L} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M6 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=a}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=b}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
T {matches M5} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l26 lab=clkb}
C {lab_pin.sym} 1620 30 0 0 {name=l27 lab=b}
C {lab_pin.sym} 1620 0 0 0 {name=l28 lab=vdd}
T {matches M7} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M10 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 2020 30 0 0 {name=l31 lab=x2}
C {lab_pin.sym} 2020 0 0 0 {name=l32 lab=vdd}
T {matches M9} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l33 lab=a}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=b}
C {lab_pin.sym} 820 430 0 0 {name=l35 lab=x1}
C {lab_pin.sym} 820 400 0 0 {name=l36 lab=vss}
T {regeneration} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M4 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l37 lab=b}
C {lab_pin.sym} 1180 400 0 0 {name=l38 lab=a}
C {lab_pin.sym} 1220 430 0 0 {name=l39 lab=x2}
C {lab_pin.sym} 1220 400 0 0 {name=l40 lab=vss}
T {matches M3} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l41 lab=x1}
C {lab_pin.sym} 780 800 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 820 830 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 820 800 0 0 {name=l44 lab=vss}
T {minimum, so the kickback into the high-impedance out node stays small. Its offset is divided by the preamp gain.} 860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l45 lab=x2}
C {lab_pin.sym} 1180 800 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 1220 830 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 1220 800 0 0 {name=l48 lab=vss}
T {matches M1} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=M0 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 980 1200 0 0 {name=l50 lab=clkb}
C {lab_pin.sym} 1020 1230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l52 lab=vss}
T {clocked tail, strong for a short decision} 1060 1140 0 0 0.2 0.2 {}
T {KICKBACK DUMMIES} -40 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MD1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l99 lab=clkb}
C {lab_pin.sym} 780 1600 0 0 {name=l100 lab=inp}
C {lab_pin.sym} 820 1630 0 0 {name=l101 lab=clkb}
C {lab_pin.sym} 820 1600 0 0 {name=l102 lab=vss}
T {copy of M1 with its drain and source on clkb. It turns off as the tail turns on and gives back the charge that M1 draws from the high-impedance inp.} 860 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MD2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l103 lab=clkb}
C {lab_pin.sym} 1180 1600 0 0 {name=l104 lab=inn}
C {lab_pin.sym} 1220 1630 0 0 {name=l105 lab=clkb}
C {lab_pin.sym} 1220 1600 0 0 {name=l106 lab=vss}
T {matches MD1, keeps the inputs alike} 1260 1540 0 0 0.2 0.2 {}
T {SR LATCH} 2760 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MP1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l54 lab=a}
C {lab_pin.sym} 2820 30 0 0 {name=l55 lab=q}
C {lab_pin.sym} 2820 0 0 0 {name=l56 lab=vdd}
T {NAND set side, a low sets q} 2860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MP2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 3180 0 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 3220 30 0 0 {name=l59 lab=q}
C {lab_pin.sym} 3220 0 0 0 {name=l60 lab=vdd}
T {minimum} 3260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MN1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l61 lab=q}
C {lab_pin.sym} 2780 400 0 0 {name=l62 lab=a}
C {lab_pin.sym} 2820 430 0 0 {name=l63 lab=n1}
C {lab_pin.sym} 2820 400 0 0 {name=l64 lab=vss}
T {minimum} 2860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MN2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l65 lab=n1}
C {lab_pin.sym} 2780 800 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 2820 830 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2820 800 0 0 {name=l68 lab=vss}
T {minimum} 2860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MP3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l70 lab=b}
C {lab_pin.sym} 3620 30 0 0 {name=l71 lab=qb}
C {lab_pin.sym} 3620 0 0 0 {name=l72 lab=vdd}
T {NAND reset side, loads b like MP1 loads a} 3660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MP4 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 3980 0 0 0 {name=l74 lab=q}
C {lab_pin.sym} 4020 30 0 0 {name=l75 lab=qb}
C {lab_pin.sym} 4020 0 0 0 {name=l76 lab=vdd}
T {minimum} 4060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 0 {name=MN3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 370 0 0 {name=l77 lab=qb}
C {lab_pin.sym} 3580 400 0 0 {name=l78 lab=b}
C {lab_pin.sym} 3620 430 0 0 {name=l79 lab=n2}
C {lab_pin.sym} 3620 400 0 0 {name=l80 lab=vss}
T {minimum} 3660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 800 0 0 {name=MN4 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 770 0 0 {name=l81 lab=n2}
C {lab_pin.sym} 3580 800 0 0 {name=l82 lab=q}
C {lab_pin.sym} 3620 830 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 3620 800 0 0 {name=l84 lab=vss}
T {minimum} 3660 740 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 2760 1460 0 0 0.3 0.3 {}
C {capa.sym} 2800 1600 0 0 {name=C1 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2800 1570 0 0 {name=l85 lab=a}
C {lab_pin.sym} 2800 1630 0 0 {name=l86 lab=vss}
C {capa.sym} 3000 1600 0 0 {name=C2 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 3000 1570 0 0 {name=l87 lab=b}
C {lab_pin.sym} 3000 1630 0 0 {name=l88 lab=vss}
C {capa.sym} 3200 1600 0 0 {name=C3 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 3200 1570 0 0 {name=l89 lab=x1}
C {lab_pin.sym} 3200 1630 0 0 {name=l90 lab=vss}
C {capa.sym} 3400 1600 0 0 {name=C4 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 3400 1570 0 0 {name=l91 lab=x2}
C {lab_pin.sym} 3400 1630 0 0 {name=l92 lab=vss}
C {capa.sym} 3600 1600 0 0 {name=C5 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 3600 1570 0 0 {name=l93 lab=q}
C {lab_pin.sym} 3600 1630 0 0 {name=l94 lab=vss}
C {capa.sym} 3800 1600 0 0 {name=C6 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 3800 1570 0 0 {name=l95 lab=clkb}
C {lab_pin.sym} 3800 1630 0 0 {name=l96 lab=vss}
C {capa.sym} 4000 1600 0 0 {name=C7 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 4000 1570 0 0 {name=l97 lab=tail}
C {lab_pin.sym} 4000 1630 0 0 {name=l98 lab=vss}
