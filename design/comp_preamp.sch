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
C {iopin.sym} -600 400 0 0 {name=p5 lab=out}
C {iopin.sym} -600 500 0 0 {name=p6 lab=outm}
C {iopin.sym} -600 600 0 0 {name=p7 lab=ib}
C {iopin.sym} -600 700 0 0 {name=p8 lab=en}
T {MIRROR LOAD} -40 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=8 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=outm}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=outm}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {320 um2, because lvt PMOS matches about three times worse than the pair. W/L 5 as before keeps outm above 0.8 V at ss_cold.} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M4 L=8 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=outm}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=out}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {matches M3} 460 -60 0 0 0.2 0.2 {}
T {INPUT PAIR} -40 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=outm}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
T {80 um2, regular Vt because it matches 1.6 times better than lvt. VGS is 0.70 V at ss_cold, which leaves the tail 0.20 V.} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M2 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l13 lab=out}
C {lab_pin.sym} 380 400 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 420 430 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 420 400 0 0 {name=l16 lab=vss}
T {matches M1} 460 340 0 0 0.2 0.2 {}
T {TAIL AND ENABLE} -40 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M5 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 380 800 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 420 830 0 0 {name=l19 lab=foot}
C {lab_pin.sym} 420 800 0 0 {name=l20 lab=vss}
T {1:1 copy of M7, 10 uA tail, W 8 for a VDSAT of 0.11 V under the regular-Vt pair at ss_cold} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M6 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l21 lab=foot}
C {lab_pin.sym} 380 1200 0 0 {name=l22 lab=en}
C {lab_pin.sym} 420 1230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l24 lab=vss}
T {same as M8 so both mirror legs drop alike} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M7 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 780 800 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 820 830 0 0 {name=l27 lab=dfoot}
C {lab_pin.sym} 820 800 0 0 {name=l28 lab=vss}
T {ends the 10 uA of ib, 1:1 with M5} 860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l29 lab=dfoot}
C {lab_pin.sym} 780 1200 0 0 {name=l30 lab=en}
C {lab_pin.sym} 820 1230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l32 lab=vss}
T {Opens the diode when en is low, so ib rises to vdd and the bias leg feeding it stops too.} 860 1140 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 1240 -140 0 0 0.3 0.3 {}
C {capa.sym} 1300 0 0 0 {name=C1 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1300 -30 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1300 30 0 0 {name=l38 lab=vss}
C {capa.sym} 1500 0 0 0 {name=C2 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1500 -30 0 0 {name=l39 lab=outm}
C {lab_pin.sym} 1500 30 0 0 {name=l40 lab=vss}
C {capa.sym} 1700 0 0 0 {name=C3 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1700 -30 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 1700 30 0 0 {name=l42 lab=vss}
C {capa.sym} 1900 0 0 0 {name=C4 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1900 -30 0 0 {name=l43 lab=ib}
C {lab_pin.sym} 1900 30 0 0 {name=l44 lab=vss}
