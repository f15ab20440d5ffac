v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shaper} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=pre}
C {opin.sym} -200 -60 0 0 {name=p2 lab=sh}
C {iopin.sym} -200 -40 0 0 {name=p7 lab=fb}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=vbn}
C {ipin.sym} -200 20 0 0 {name=p4 lab=vbp}
C {iopin.sym} -200 60 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT L=1 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {tail, four vbn units, 40 uA} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 0 {name=M1 L=0.5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=sum}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {inverting input, lvt for tail headroom} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 0 0 0 {name=M2 L=0.5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=n2}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vref}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {reference input} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=n1}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vdd}
T {lvt load, headroom at 1.62 V} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=n2}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vdd}
T {lvt load, 20 uA} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M5 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=nm}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vdd}
T {mirror x2, 40 uA} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M6 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=sh}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vdd}
T {output source x2, swing and speed} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 260 0 0 {name=M7 L=1 W=64 nf=2 mult=1 ad=9.28 pd=66 as=9.28 ps=66 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l29 lab=nm}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=nm}
C {lab_pin.sym} 340 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 340 260 0 1 {name=l32 lab=vss}
T {output mirror diode} 360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=M8 L=1 W=64 nf=2 mult=1 ad=9.28 pd=66 as=9.28 ps=66 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l33 lab=sh}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=nm}
C {lab_pin.sym} 660 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 660 260 0 1 {name=l36 lab=vss}
T {wide, low Vdsat for the 10 MIP swing} 680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 260 0 0 {name=MR1 L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 980 290 0 1 {name=l39 lab=vrep}
C {lab_pin.sym} 980 260 0 1 {name=l40 lab=vdd}
T {one vbp unit, 10 uA} 1000 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1280 260 0 0 {name=MR2 L=0.6 W=1 nf=1 mult=4 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l41 lab=vrep}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=vrep}
C {lab_pin.sym} 1300 290 0 1 {name=l43 lab=vlow}
C {lab_pin.sym} 1300 260 0 1 {name=l44 lab=vss}
T {follower replica, about a quarter of its density} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 260 0 0 {name=MR3 L=1.75 W=1.4 nf=1 mult=1 ad=0.406 pd=3.38 as=0.406 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l45 lab=vlow}
C {lab_pin.sym} 1580 260 0 0 {name=l46 lab=vlow}
C {lab_pin.sym} 1620 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1620 260 0 1 {name=l48 lab=vss}
T {lvt diode, long: sh idles 0.93 V or more, room for 10 MIP on 5 pF} 1640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=RF W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 490 0 1 {name=l49 lab=vrep}
C {lab_pin.sym} 0 550 0 1 {name=l50 lab=vref}
C {lab_pin.sym} -20 520 0 0 {name=l51 lab=vss}
T {reference filter, 460 kohm: keeps supply ripple off vref, which the OTA multiplies by 1 + C1/C2} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 520 0 0 {name=CF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l52 lab=vref}
C {lab_pin.sym} 320 550 0 1 {name=l53 lab=vss}
T {reference filter, 1 pF} 360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 520 0 0 {name=C1_1 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 490 0 1 {name=l54 lab=mid}
C {lab_pin.sym} 640 550 0 1 {name=l55 lab=pre}
T {C1 unit of 27, bottom plate on pre} 680 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 520 0 0 {name=C1_2 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 490 0 1 {name=l56 lab=mid}
C {lab_pin.sym} 960 550 0 1 {name=l57 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 520 0 0 {name=C1_3 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l58 lab=mid}
C {lab_pin.sym} 1280 550 0 1 {name=l59 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 520 0 0 {name=C1_4 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 490 0 1 {name=l60 lab=mid}
C {lab_pin.sym} 1600 550 0 1 {name=l61 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=C1_5 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l62 lab=mid}
C {lab_pin.sym} 0 810 0 1 {name=l63 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 780 0 0 {name=C1_6 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l64 lab=mid}
C {lab_pin.sym} 320 810 0 1 {name=l65 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 780 0 0 {name=C1_7 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 750 0 1 {name=l66 lab=mid}
C {lab_pin.sym} 640 810 0 1 {name=l67 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 780 0 0 {name=C1_8 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 750 0 1 {name=l68 lab=mid}
C {lab_pin.sym} 960 810 0 1 {name=l69 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 780 0 0 {name=C1_9 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l70 lab=mid}
C {lab_pin.sym} 1280 810 0 1 {name=l71 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 780 0 0 {name=C1_10 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 750 0 1 {name=l72 lab=mid}
C {lab_pin.sym} 1600 810 0 1 {name=l73 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=C1_11 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 1 {name=l74 lab=mid}
C {lab_pin.sym} 0 1070 0 1 {name=l75 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1040 0 0 {name=C1_12 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l76 lab=mid}
C {lab_pin.sym} 320 1070 0 1 {name=l77 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1040 0 0 {name=C1_13 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 1010 0 1 {name=l78 lab=mid}
C {lab_pin.sym} 640 1070 0 1 {name=l79 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1040 0 0 {name=C1_14 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 1010 0 1 {name=l80 lab=mid}
C {lab_pin.sym} 960 1070 0 1 {name=l81 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1040 0 0 {name=C1_15 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l82 lab=mid}
C {lab_pin.sym} 1280 1070 0 1 {name=l83 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1040 0 0 {name=C1_16 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1010 0 1 {name=l84 lab=mid}
C {lab_pin.sym} 1600 1070 0 1 {name=l85 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=C1_17 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l86 lab=mid}
C {lab_pin.sym} 0 1330 0 1 {name=l87 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1300 0 0 {name=C1_18 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l88 lab=mid}
C {lab_pin.sym} 320 1330 0 1 {name=l89 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1300 0 0 {name=C1_19 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 1270 0 1 {name=l90 lab=mid}
C {lab_pin.sym} 640 1330 0 1 {name=l91 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1300 0 0 {name=C1_20 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 1270 0 1 {name=l92 lab=mid}
C {lab_pin.sym} 960 1330 0 1 {name=l93 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1300 0 0 {name=C1_21 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=l94 lab=mid}
C {lab_pin.sym} 1280 1330 0 1 {name=l95 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1300 0 0 {name=C1_22 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1270 0 1 {name=l96 lab=mid}
C {lab_pin.sym} 1600 1330 0 1 {name=l97 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1560 0 0 {name=C1_23 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1530 0 1 {name=l98 lab=mid}
C {lab_pin.sym} 0 1590 0 1 {name=l99 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1560 0 0 {name=C1_24 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l100 lab=mid}
C {lab_pin.sym} 320 1590 0 1 {name=l101 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1560 0 0 {name=C1_25 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 1530 0 1 {name=l102 lab=mid}
C {lab_pin.sym} 640 1590 0 1 {name=l103 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1560 0 0 {name=C1_26 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 1530 0 1 {name=l104 lab=mid}
C {lab_pin.sym} 960 1590 0 1 {name=l105 lab=pre}
C {sky130_fd_pr/res_high_po.sym} 1280 1560 0 0 {name=R1_1 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1530 0 1 {name=l106 lab=mid}
C {lab_pin.sym} 1280 1590 0 1 {name=l107 lab=sum}
C {lab_pin.sym} 1260 1560 0 0 {name=l108 lab=vss}
T {R1, four 30 um units, tau1 with the drawn C1 and its wiring} 1320 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1560 0 0 {name=R1_2 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1530 0 1 {name=l109 lab=mid}
C {lab_pin.sym} 1600 1590 0 1 {name=l110 lab=sum}
C {lab_pin.sym} 1580 1560 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1820 0 0 {name=R1_3 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1790 0 1 {name=l112 lab=mid}
C {lab_pin.sym} 0 1850 0 1 {name=l113 lab=sum}
C {lab_pin.sym} -20 1820 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 1820 0 0 {name=R1_4 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 1790 0 1 {name=l115 lab=mid}
C {lab_pin.sym} 320 1850 0 1 {name=l116 lab=sum}
C {lab_pin.sym} 300 1820 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1820 0 0 {name=C2 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 1790 0 1 {name=l118 lab=sum}
C {lab_pin.sym} 640 1850 0 1 {name=l119 lab=fb}
T {C2, 3.6 um, sets the gain with C1 and shortens tau2} 680 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 1820 0 0 {name=R2_1 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 1790 0 1 {name=l120 lab=sum}
C {lab_pin.sym} 960 1850 0 1 {name=l121 lab=fb1}
C {lab_pin.sym} 940 1820 0 0 {name=l122 lab=vss}
T {R2, eight units in series} 1000 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 1820 0 0 {name=R2_2 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1790 0 1 {name=l123 lab=fb1}
C {lab_pin.sym} 1280 1850 0 1 {name=l124 lab=fb2}
C {lab_pin.sym} 1260 1820 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1820 0 0 {name=R2_3 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1790 0 1 {name=l126 lab=fb2}
C {lab_pin.sym} 1600 1850 0 1 {name=l127 lab=fb3}
C {lab_pin.sym} 1580 1820 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2080 0 0 {name=R2_4 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2050 0 1 {name=l129 lab=fb3}
C {lab_pin.sym} 0 2110 0 1 {name=l130 lab=fb4}
C {lab_pin.sym} -20 2080 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 2080 0 0 {name=R2_5 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 2050 0 1 {name=l132 lab=fb4}
C {lab_pin.sym} 320 2110 0 1 {name=l133 lab=fb5}
C {lab_pin.sym} 300 2080 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 2080 0 0 {name=R2_6 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 2050 0 1 {name=l135 lab=fb5}
C {lab_pin.sym} 640 2110 0 1 {name=l136 lab=fb6}
C {lab_pin.sym} 620 2080 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 2080 0 0 {name=R2_7 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 2050 0 1 {name=l138 lab=fb6}
C {lab_pin.sym} 960 2110 0 1 {name=l139 lab=fb7}
C {lab_pin.sym} 940 2080 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 2080 0 0 {name=R2_8 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 2050 0 1 {name=l141 lab=fb7}
C {lab_pin.sym} 1280 2110 0 1 {name=l142 lab=fb}
C {lab_pin.sym} 1260 2080 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2340 0 0 {name=C1_27 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2310 0 1 {name=l200 lab=mid}
C {lab_pin.sym} 0 2370 0 1 {name=l201 lab=pre}
