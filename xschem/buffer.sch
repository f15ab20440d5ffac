v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=sh}
C {opin.sym} -200 -60 0 0 {name=p2 lab=out}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=vbn}
C {ipin.sym} -200 20 0 0 {name=p4 lab=vbp}
C {iopin.sym} -200 60 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=MF L=0.6 W=1 nf=1 mult=10 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sh}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {10 native units: gm for the 1 pF load, Vgs lifts sh} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MB1 L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=sinkgate}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vdd}
T {one vbp unit, 10 uA} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MB2 L=1 W=30 nf=3 mult=1 ad=5.8 pd=41.16 as=5.8 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=sinkgate}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=sinkgate}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {sink diode, weak inversion, 3 fingers of 10 um} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MS L=1 W=270 nf=27 mult=1 ad=40.6 pd=288.12 as=40.6 ps=288.12 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=sinkgate}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {9x diode, 90 uA, 27 fingers of 10 um (bins stop at 100 um)} 1000 40 0 0 0.2 0.2 {}
