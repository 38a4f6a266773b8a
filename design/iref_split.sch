v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -800 -140 0 0 0.3 0.3 {}
C {iopin.sym} -800 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 0 0 0 {name=p2 lab=vss}
C {iopin.sym} -800 100 0 0 {name=p3 lab=iref}
C {iopin.sym} -800 200 0 0 {name=p4 lab=iref_i}
C {iopin.sym} -800 300 0 0 {name=p5 lab=iref_q}
T {INPUT DIODE} -40 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=16 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lM1s lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=lM1g lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=lM1d lab=iref}
C {lab_pin.sym} 20 0 0 0 {name=lM1b lab=vdd}
T {W 40 L 16 as the bias cell's diode, so iref sits where the channel's own does} 60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=16 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=lM2s lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=lM2g lab=iref}
C {lab_pin.sym} 420 30 0 0 {name=lM2d lab=fold}
C {lab_pin.sym} 420 0 0 0 {name=lM2b lab=vdd}
T {a quarter of M1, 2.5 uA, to spend little of the pair's supply; its error moves both outputs alike} 460 -90 0 0 0.2 0.2 {}
T {FOLD AND OUTPUTS} -40 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M3 L=16 W=10.13 nf=1 ad=2.94 as=2.94 pd=20.84 ps=20.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=lM3d lab=fold}
C {lab_pin.sym} -20 500 0 0 {name=lM3g lab=fold}
C {lab_pin.sym} 20 530 0 0 {name=lM3s lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=lM3b lab=vss}
T {a quarter of M4 and M5, 1.3 % wider because their drains sit 0.21 V above it at tt, so each output is 10 uA there; its error moves both outputs alike} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M4 L=16 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=lM4d lab=iref_i}
C {lab_pin.sym} 380 500 0 0 {name=lM4g lab=fold}
C {lab_pin.sym} 420 530 0 0 {name=lM4s lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=lM4b lab=vss}
T {W 40 L 16: I against Q within 0.3 % (1 sigma), L 16 for output resistance} 460 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M5 L=16 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=lM5d lab=iref_q}
C {lab_pin.sym} 780 500 0 0 {name=lM5g lab=fold}
C {lab_pin.sym} 820 530 0 0 {name=lM5s lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=lM5b lab=vss}
T {matches M4, a separate instance with its own mismatch} 860 410 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} -40 800 0 0 0.3 0.3 {}
C {capa.sym} 0 1000 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 970 0 0 {name=lwC1a lab=iref}
C {lab_pin.sym} 0 1030 0 0 {name=lwC1b lab=vss}
C {capa.sym} 200 1000 0 0 {name=C2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 970 0 0 {name=lwC2a lab=fold}
C {lab_pin.sym} 200 1030 0 0 {name=lwC2b lab=vss}
C {capa.sym} 400 1000 0 0 {name=C3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 970 0 0 {name=lwC3a lab=iref_i}
C {lab_pin.sym} 400 1030 0 0 {name=lwC3b lab=vss}
C {capa.sym} 600 1000 0 0 {name=C4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 970 0 0 {name=lwC4a lab=iref_q}
C {lab_pin.sym} 600 1030 0 0 {name=lwC4b lab=vss}
T {5 fF on the input diode, 10 fF on the fold, 20 fF on each line to its channel} 0 1100 0 0 0.2 0.2 {}
