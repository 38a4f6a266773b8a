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
C {iopin.sym} -800 200 0 0 {name=p4 lab=ib_ota}
C {iopin.sym} -800 300 0 0 {name=p5 lab=ib_ref}
C {iopin.sym} -800 400 0 0 {name=p6 lab=ib_cmp}
T {REFERENCE DIODE} -40 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=16 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1s lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l1d lab=iref}
C {lab_pin.sym} 20 0 0 0 {name=l1b lab=vdd}
T {10 uA at 0.25 uA/um; L 16 and W 40 for the I/Q match of every mirrored current; lvt for headroom at ss_cold} 60 -90 0 0 0.2 0.2 {}
T {OUTPUT MIRRORS} -40 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M2 L=16 W=160 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l2s lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l2g lab=iref}
C {lab_pin.sym} 20 430 0 0 {name=l2d lab=ib_ota}
C {lab_pin.sym} 20 400 0 0 {name=l2b lab=vdd}
T {40 uA into the core's ib diode, four times M1; L 16 like M1} 60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=M3 L=16 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l3s lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l3g lab=iref}
C {lab_pin.sym} 420 430 0 0 {name=l3d lab=ib_ref}
C {lab_pin.sym} 420 400 0 0 {name=l3b lab=vdd}
T {10 uA, matches M1} 460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=M4 L=16 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l4s lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l4g lab=iref}
C {lab_pin.sym} 820 430 0 0 {name=l4d lab=ib_cmp}
C {lab_pin.sym} 820 400 0 0 {name=l4b lab=vdd}
T {10 uA, matches M1} 860 310 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} -40 600 0 0 0.3 0.3 {}
C {capa.sym} 0 800 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 770 0 0 {name=lw1a lab=iref}
C {lab_pin.sym} 0 830 0 0 {name=lw1b lab=vss}
C {capa.sym} 200 800 0 0 {name=C2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 770 0 0 {name=lw2a lab=ib_ota}
C {lab_pin.sym} 200 830 0 0 {name=lw2b lab=vss}
C {capa.sym} 400 800 0 0 {name=C3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 770 0 0 {name=lw3a lab=ib_ref}
C {lab_pin.sym} 400 830 0 0 {name=lw3b lab=vss}
C {capa.sym} 600 800 0 0 {name=C4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 770 0 0 {name=lw4a lab=ib_cmp}
C {lab_pin.sym} 600 830 0 0 {name=lw4b lab=vss}
T {estimated wire loads, 5 fF on the diode and 10 fF on each output line} 0 900 0 0 0.2 0.2 {}
