v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test injector, binary 1-2-4 MIM array with ramped plates} -400 -700 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=vinj}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=inj_en}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=inj_fire0}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=inj_fire1}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=inj_fire2}
C {ipin.sym} -400 -380 0 0 {name=p11 lab=refresh}
C {ipin.sym} -400 -370 0 0 {name=p12 lab=por_n}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=vbn}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=vbp}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=Minvn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l1 lab=inj_en_b}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=inj_en}
C {lab_pin.sym} -180 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -180 0 0 1 {name=l4 lab=vss}
T {enable inverter} -140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -150 0 0 {name=Minvp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -180 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -220 -150 0 0 {name=l6 lab=inj_en}
C {lab_pin.sym} -180 -120 0 1 {name=l7 lab=inj_en_b}
C {lab_pin.sym} -180 -150 0 1 {name=l8 lab=vdd}
T {enable inverter} -140 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 300 0 0 {name=Msinksrc L=20 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -220 300 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} -180 330 0 1 {name=l11 lab=vsink}
C {lab_pin.sym} -180 300 0 1 {name=l12 lab=vdd}
T {about 25 nA off vbp} -140 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 450 0 0 {name=Msinkref L=1 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 420 0 1 {name=l13 lab=vsink}
C {lab_pin.sym} -220 450 0 0 {name=l14 lab=vsink}
C {lab_pin.sym} -180 480 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -180 450 0 1 {name=l16 lab=vss}
T {wide diode, subthreshold} -140 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 600 0 0 {name=Csink model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} -120 570 0 1 {name=l17 lab=vsink}
C {lab_pin.sym} -120 630 0 1 {name=l18 lab=vss}
T {holds vsink} -80 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 800 0 0 {name=Mdownsrc L=20 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 770 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -220 800 0 0 {name=l20 lab=vbp}
C {lab_pin.sym} -180 830 0 1 {name=l21 lab=vdown}
C {lab_pin.sym} -180 800 0 1 {name=l22 lab=vdd}
T {about 25 nA off vbp} -140 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 950 0 0 {name=Mdownref L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 920 0 1 {name=l23 lab=vdown}
C {lab_pin.sym} -220 950 0 0 {name=l24 lab=vdown}
C {lab_pin.sym} -180 980 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -180 950 0 1 {name=l26 lab=vss}
T {same size as Mdownlim} -140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 1100 0 0 {name=Cdown model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} -120 1070 0 1 {name=l27 lab=vdown}
C {lab_pin.sym} -120 1130 0 1 {name=l28 lab=vss}
T {holds vdown} -80 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1300 0 0 {name=Mstartsrc L=20.0 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -220 1300 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} -180 1330 0 1 {name=l31 lab=vstart}
C {lab_pin.sym} -180 1300 0 1 {name=l32 lab=vdd}
T {ramp current replica} -140 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1450 0 0 {name=Mstarttop L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1420 0 1 {name=l33 lab=vstart}
C {lab_pin.sym} -220 1450 0 0 {name=l34 lab=vstart}
C {lab_pin.sym} -180 1480 0 1 {name=l35 lab=vstartlow}
C {lab_pin.sym} -180 1450 0 1 {name=l36 lab=vss}
T {matches Mpre} -140 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1600 0 0 {name=Mstartref L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1570 0 1 {name=l37 lab=vstartlow}
C {lab_pin.sym} -220 1600 0 0 {name=l38 lab=vstartlow}
C {lab_pin.sym} -180 1630 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -180 1600 0 1 {name=l40 lab=vss}
T {Mpass replica, plate at vss} -140 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 1750 0 0 {name=Cstart model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} -120 1720 0 1 {name=l41 lab=vstart}
C {lab_pin.sym} -120 1780 0 1 {name=l42 lab=vss}
T {holds vstart at entry} -80 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -500 0 0 {name=Cunit0a model=cap_mim_m3_1 W=4.12 L=4.12 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -530 0 1 {name=l43 lab=in}
C {lab_pin.sym} 0 -470 0 1 {name=l44 lab=bottom0a}
T {MIM unit, top on in} 40 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -500 0 0 {name=Cunit1a model=cap_mim_m3_1 W=4.12 L=4.12 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -530 0 1 {name=l45 lab=in}
C {lab_pin.sym} 120 -470 0 1 {name=l46 lab=bottom1a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -500 0 0 {name=Cunit1b model=cap_mim_m3_1 W=4.12 L=4.12 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -530 0 1 {name=l47 lab=in}
C {lab_pin.sym} 240 -470 0 1 {name=l48 lab=bottom1b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -500 0 0 {name=Cunit2a model=cap_mim_m3_1 W=4.12 L=4.12 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -530 0 1 {name=l49 lab=in}
C {lab_pin.sym} 360 -470 0 1 {name=l50 lab=bottom2a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -500 0 0 {name=Cunit2b model=cap_mim_m3_1 W=4.12 L=4.12 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -530 0 1 {name=l51 lab=in}
C {lab_pin.sym} 480 -470 0 1 {name=l52 lab=bottom2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -500 0 0 {name=Cunit2c model=cap_mim_m3_1 W=4.12 L=4.12 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -530 0 1 {name=l53 lab=in}
C {lab_pin.sym} 600 -470 0 1 {name=l54 lab=bottom2c}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -500 0 0 {name=Cunit2d model=cap_mim_m3_1 W=4.12 L=4.12 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l55 lab=in}
C {lab_pin.sym} 720 -470 0 1 {name=l56 lab=bottom2d}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=Mpass0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l57 lab=vinj}
C {lab_pin.sym} 280 -300 0 0 {name=l58 lab=ramp0}
C {lab_pin.sym} 320 -270 0 1 {name=l59 lab=plate0}
C {lab_pin.sym} 320 -300 0 1 {name=l60 lab=vss}
T {pass, follows ramp} 360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=Mfire0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l61 lab=plate0}
C {lab_pin.sym} 280 -150 0 0 {name=l62 lab=hold0}
C {lab_pin.sym} 320 -120 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 320 -150 0 1 {name=l64 lab=vss}
T {fast fall, injection} 360 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mclamp0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l65 lab=ramp0}
C {lab_pin.sym} 280 0 0 0 {name=l66 lab=ramp0}
C {lab_pin.sym} 320 30 0 1 {name=l67 lab=clamp0}
C {lab_pin.sym} 320 0 0 1 {name=l68 lab=vss}
T {matches Mpass, sets start} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=Mrelease0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l69 lab=clamp0}
C {lab_pin.sym} 280 150 0 0 {name=l70 lab=hold0}
C {lab_pin.sym} 320 180 0 1 {name=l71 lab=plate0}
C {lab_pin.sym} 320 150 0 1 {name=l72 lab=vss}
T {ramp to plate+Vgs} 360 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -300 0 0 {name=Mfireinvn0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -330 0 1 {name=l73 lab=fire_b0}
C {lab_pin.sym} 1230 -300 0 0 {name=l74 lab=inj_fire0}
C {lab_pin.sym} 1270 -270 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1270 -300 0 1 {name=l76 lab=vss}
T {fire inverter} 1310 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -450 0 0 {name=Mfireinvp0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -480 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1230 -450 0 0 {name=l78 lab=inj_fire0}
C {lab_pin.sym} 1270 -420 0 1 {name=l79 lab=fire_b0}
C {lab_pin.sym} 1270 -450 0 1 {name=l80 lab=vdd}
T {fire inverter} 1310 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -150 0 0 {name=Mholdp0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -180 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1230 -150 0 0 {name=l82 lab=fire_b0}
C {lab_pin.sym} 1270 -120 0 1 {name=l83 lab=hold0}
C {lab_pin.sym} 1270 -150 0 1 {name=l84 lab=vdd}
T {fast rise of hold} 1310 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1330 350 0 0 {name=Chold0 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1330 320 0 1 {name=l85 lab=hold0}
C {lab_pin.sym} 1330 380 0 1 {name=l86 lab=vss}
T {stops hold overshoot} 1370 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=Mholdlim0 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l87 lab=hold0}
C {lab_pin.sym} 1230 0 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 1270 30 0 1 {name=l89 lab=holdlim0}
C {lab_pin.sym} 1270 0 0 1 {name=l90 lab=vss}
T {sets hold release, sized for the drawn hold net} 1310 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 150 0 0 {name=Mholdn0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 120 0 1 {name=l91 lab=holdlim0}
C {lab_pin.sym} 1230 150 0 0 {name=l92 lab=fire_b0}
C {lab_pin.sym} 1270 180 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1270 150 0 1 {name=l94 lab=vss}
T {slow fall of hold} 1310 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Msink0 L=16.0 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l95 lab=plate0}
C {lab_pin.sym} 280 300 0 0 {name=l96 lab=vsink}
C {lab_pin.sym} 320 330 0 1 {name=l97 lab=sink0}
C {lab_pin.sym} 320 300 0 1 {name=l98 lab=vss}
T {nA sink, 3 us fall} 360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=Mdrain0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l99 lab=sink0}
C {lab_pin.sym} 280 450 0 0 {name=l100 lab=inj_en_b}
C {lab_pin.sym} 320 480 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 320 450 0 1 {name=l102 lab=vss}
T {exit switch, away from plate} 360 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=Mup0 L=4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 680 -300 0 0 {name=l104 lab=vbp}
C {lab_pin.sym} 720 -270 0 1 {name=l105 lab=up0}
C {lab_pin.sym} 720 -300 0 1 {name=l106 lab=vdd}
T {ramp current, sized for the drawn ramp net} 760 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=Mupen0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -180 0 1 {name=l107 lab=up0}
C {lab_pin.sym} 680 -150 0 0 {name=l108 lab=inj_en_b}
C {lab_pin.sym} 720 -120 0 1 {name=l109 lab=ramp0}
C {lab_pin.sym} 720 -150 0 1 {name=l110 lab=vdd}
T {ramp current in test mode} 760 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 -150 0 0 {name=Msteer0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -180 0 1 {name=l111 lab=up0}
C {lab_pin.sym} 930 -150 0 0 {name=l112 lab=inj_en_b}
C {lab_pin.sym} 970 -120 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 970 -150 0 1 {name=l114 lab=vss}
T {steers ramp current in idle} 1010 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=Mdown0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l115 lab=ramp0}
C {lab_pin.sym} 680 150 0 0 {name=l116 lab=inj_en_b}
C {lab_pin.sym} 720 180 0 1 {name=l117 lab=down0}
C {lab_pin.sym} 720 150 0 1 {name=l118 lab=vss}
T {ramp off in idle} 760 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=Mdownlim0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l119 lab=down0}
C {lab_pin.sym} 680 300 0 0 {name=l120 lab=vdown}
C {lab_pin.sym} 720 330 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=l122 lab=vss}
T {slow ramp fall at exit} 760 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 300 0 0 {name=Mpre0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 270 0 1 {name=l123 lab=pre0}
C {lab_pin.sym} 930 300 0 0 {name=l124 lab=vstart}
C {lab_pin.sym} 970 330 0 1 {name=l125 lab=ramp0}
C {lab_pin.sym} 970 300 0 1 {name=l126 lab=vss}
T {lifts ramp to Mpass turn-on} 1010 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 150 0 0 {name=Mpreen0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 120 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 930 150 0 0 {name=l128 lab=inj_en_b}
C {lab_pin.sym} 970 180 0 1 {name=l129 lab=pre0}
C {lab_pin.sym} 970 150 0 1 {name=l130 lab=vdd}
T {lift only at entry} 1010 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=Mramp0 L=1.2 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 680 500 0 0 {name=l132 lab=ramp0}
C {lab_pin.sym} 720 530 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 720 500 0 1 {name=l134 lab=vss}
T {gate cap sets ramp slew} 760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=Mpass1 L=0.15 W=0.42 nf=1 mult=2 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l135 lab=vinj}
C {lab_pin.sym} 1580 -300 0 0 {name=l136 lab=ramp1}
C {lab_pin.sym} 1620 -270 0 1 {name=l137 lab=plate1}
C {lab_pin.sym} 1620 -300 0 1 {name=l138 lab=vss}
T {pass, follows ramp} 1660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=Mfire1 L=0.15 W=0.42 nf=1 mult=2 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l139 lab=plate1}
C {lab_pin.sym} 1580 -150 0 0 {name=l140 lab=hold1}
C {lab_pin.sym} 1620 -120 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1620 -150 0 1 {name=l142 lab=vss}
T {fast fall, injection} 1660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mclamp1 L=0.15 W=0.42 nf=1 mult=2 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l143 lab=ramp1}
C {lab_pin.sym} 1580 0 0 0 {name=l144 lab=ramp1}
C {lab_pin.sym} 1620 30 0 1 {name=l145 lab=clamp1}
C {lab_pin.sym} 1620 0 0 1 {name=l146 lab=vss}
T {matches Mpass, sets start} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=Mrelease1 L=0.15 W=0.42 nf=1 mult=2 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l147 lab=clamp1}
C {lab_pin.sym} 1580 150 0 0 {name=l148 lab=hold1}
C {lab_pin.sym} 1620 180 0 1 {name=l149 lab=plate1}
C {lab_pin.sym} 1620 150 0 1 {name=l150 lab=vss}
T {ramp to plate+Vgs} 1660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2550 -300 0 0 {name=Mfireinvn1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 -330 0 1 {name=l151 lab=fire_b1}
C {lab_pin.sym} 2530 -300 0 0 {name=l152 lab=inj_fire1}
C {lab_pin.sym} 2570 -270 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 2570 -300 0 1 {name=l154 lab=vss}
T {fire inverter} 2610 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2550 -450 0 0 {name=Mfireinvp1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 -480 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2530 -450 0 0 {name=l156 lab=inj_fire1}
C {lab_pin.sym} 2570 -420 0 1 {name=l157 lab=fire_b1}
C {lab_pin.sym} 2570 -450 0 1 {name=l158 lab=vdd}
T {fire inverter} 2610 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2550 -150 0 0 {name=Mholdp1 L=0.15 W=0.42 nf=1 mult=2 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 -180 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 2530 -150 0 0 {name=l160 lab=fire_b1}
C {lab_pin.sym} 2570 -120 0 1 {name=l161 lab=hold1}
C {lab_pin.sym} 2570 -150 0 1 {name=l162 lab=vdd}
T {fast rise of hold} 2610 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2630 350 0 0 {name=Chold1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 2630 320 0 1 {name=l163 lab=hold1}
C {lab_pin.sym} 2630 380 0 1 {name=l164 lab=vss}
T {stops hold overshoot} 2670 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2550 0 0 0 {name=Mholdlim1 L=0.3 W=0.42 nf=1 mult=2 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 -30 0 1 {name=l165 lab=hold1}
C {lab_pin.sym} 2530 0 0 0 {name=l166 lab=vbn}
C {lab_pin.sym} 2570 30 0 1 {name=l167 lab=holdlim1}
C {lab_pin.sym} 2570 0 0 1 {name=l168 lab=vss}
T {sets hold release, sized for the drawn hold net} 2610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2550 150 0 0 {name=Mholdn1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 120 0 1 {name=l169 lab=holdlim1}
C {lab_pin.sym} 2530 150 0 0 {name=l170 lab=fire_b1}
C {lab_pin.sym} 2570 180 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2570 150 0 1 {name=l172 lab=vss}
T {slow fall of hold} 2610 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=Msink1 L=16.0 W=0.42 nf=1 mult=2 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l173 lab=plate1}
C {lab_pin.sym} 1580 300 0 0 {name=l174 lab=vsink}
C {lab_pin.sym} 1620 330 0 1 {name=l175 lab=sink1}
C {lab_pin.sym} 1620 300 0 1 {name=l176 lab=vss}
T {nA sink, 3 us fall} 1660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 450 0 0 {name=Mdrain1 L=0.15 W=0.42 nf=1 mult=2 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 420 0 1 {name=l177 lab=sink1}
C {lab_pin.sym} 1580 450 0 0 {name=l178 lab=inj_en_b}
C {lab_pin.sym} 1620 480 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1620 450 0 1 {name=l180 lab=vss}
T {exit switch, away from plate} 1660 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=Mup1 L=4 W=0.42 nf=1 mult=2 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1980 -300 0 0 {name=l182 lab=vbp}
C {lab_pin.sym} 2020 -270 0 1 {name=l183 lab=up1}
C {lab_pin.sym} 2020 -300 0 1 {name=l184 lab=vdd}
T {ramp current, sized for the drawn ramp net} 2060 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -150 0 0 {name=Mupen1 L=0.15 W=0.42 nf=1 mult=2 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 1 {name=l185 lab=up1}
C {lab_pin.sym} 1980 -150 0 0 {name=l186 lab=inj_en_b}
C {lab_pin.sym} 2020 -120 0 1 {name=l187 lab=ramp1}
C {lab_pin.sym} 2020 -150 0 1 {name=l188 lab=vdd}
T {ramp current in test mode} 2060 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -150 0 0 {name=Msteer1 L=0.15 W=0.42 nf=1 mult=2 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -180 0 1 {name=l189 lab=up1}
C {lab_pin.sym} 2230 -150 0 0 {name=l190 lab=inj_en_b}
C {lab_pin.sym} 2270 -120 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2270 -150 0 1 {name=l192 lab=vss}
T {steers ramp current in idle} 2310 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=Mdown1 L=0.15 W=0.42 nf=1 mult=2 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 120 0 1 {name=l193 lab=ramp1}
C {lab_pin.sym} 1980 150 0 0 {name=l194 lab=inj_en_b}
C {lab_pin.sym} 2020 180 0 1 {name=l195 lab=down1}
C {lab_pin.sym} 2020 150 0 1 {name=l196 lab=vss}
T {ramp off in idle} 2060 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=Mdownlim1 L=0.15 W=0.42 nf=1 mult=2 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l197 lab=down1}
C {lab_pin.sym} 1980 300 0 0 {name=l198 lab=vdown}
C {lab_pin.sym} 2020 330 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l200 lab=vss}
T {slow ramp fall at exit} 2060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 300 0 0 {name=Mpre1 L=0.15 W=0.42 nf=1 mult=2 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 270 0 1 {name=l201 lab=pre1}
C {lab_pin.sym} 2230 300 0 0 {name=l202 lab=vstart}
C {lab_pin.sym} 2270 330 0 1 {name=l203 lab=ramp1}
C {lab_pin.sym} 2270 300 0 1 {name=l204 lab=vss}
T {lifts ramp to Mpass turn-on} 2310 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 150 0 0 {name=Mpreen1 L=0.15 W=0.42 nf=1 mult=2 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 120 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 2230 150 0 0 {name=l206 lab=inj_en_b}
C {lab_pin.sym} 2270 180 0 1 {name=l207 lab=pre1}
C {lab_pin.sym} 2270 150 0 1 {name=l208 lab=vdd}
T {lift only at entry} 2310 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=Mramp1 L=1.2 W=1.2 nf=1 mult=2 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1980 500 0 0 {name=l210 lab=ramp1}
C {lab_pin.sym} 2020 530 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 2020 500 0 1 {name=l212 lab=vss}
T {gate cap sets ramp slew} 2060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -300 0 0 {name=Mpass2 L=0.15 W=0.42 nf=1 mult=4 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -330 0 1 {name=l213 lab=vinj}
C {lab_pin.sym} 2880 -300 0 0 {name=l214 lab=ramp2}
C {lab_pin.sym} 2920 -270 0 1 {name=l215 lab=plate2}
C {lab_pin.sym} 2920 -300 0 1 {name=l216 lab=vss}
T {pass, follows ramp} 2960 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -150 0 0 {name=Mfire2 L=0.15 W=0.42 nf=1 mult=4 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -180 0 1 {name=l217 lab=plate2}
C {lab_pin.sym} 2880 -150 0 0 {name=l218 lab=hold2}
C {lab_pin.sym} 2920 -120 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2920 -150 0 1 {name=l220 lab=vss}
T {fast fall, injection} 2960 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=Mclamp2 L=0.15 W=0.42 nf=1 mult=4 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l221 lab=ramp2}
C {lab_pin.sym} 2880 0 0 0 {name=l222 lab=ramp2}
C {lab_pin.sym} 2920 30 0 1 {name=l223 lab=clamp2}
C {lab_pin.sym} 2920 0 0 1 {name=l224 lab=vss}
T {matches Mpass, sets start} 2960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 150 0 0 {name=Mrelease2 L=0.15 W=0.42 nf=1 mult=4 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 120 0 1 {name=l225 lab=clamp2}
C {lab_pin.sym} 2880 150 0 0 {name=l226 lab=hold2}
C {lab_pin.sym} 2920 180 0 1 {name=l227 lab=plate2}
C {lab_pin.sym} 2920 150 0 1 {name=l228 lab=vss}
T {ramp to plate+Vgs} 2960 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3850 -300 0 0 {name=Mfireinvn2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3870 -330 0 1 {name=l229 lab=fire_b2}
C {lab_pin.sym} 3830 -300 0 0 {name=l230 lab=inj_fire2}
C {lab_pin.sym} 3870 -270 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 3870 -300 0 1 {name=l232 lab=vss}
T {fire inverter} 3910 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3850 -450 0 0 {name=Mfireinvp2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3870 -480 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 3830 -450 0 0 {name=l234 lab=inj_fire2}
C {lab_pin.sym} 3870 -420 0 1 {name=l235 lab=fire_b2}
C {lab_pin.sym} 3870 -450 0 1 {name=l236 lab=vdd}
T {fire inverter} 3910 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3850 -150 0 0 {name=Mholdp2 L=0.15 W=0.42 nf=1 mult=4 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3870 -180 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 3830 -150 0 0 {name=l238 lab=fire_b2}
C {lab_pin.sym} 3870 -120 0 1 {name=l239 lab=hold2}
C {lab_pin.sym} 3870 -150 0 1 {name=l240 lab=vdd}
T {fast rise of hold} 3910 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3930 350 0 0 {name=Chold2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 3930 320 0 1 {name=l241 lab=hold2}
C {lab_pin.sym} 3930 380 0 1 {name=l242 lab=vss}
T {stops hold overshoot} 3970 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3850 0 0 0 {name=Mholdlim2 L=0.3 W=0.42 nf=1 mult=4 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3870 -30 0 1 {name=l243 lab=hold2}
C {lab_pin.sym} 3830 0 0 0 {name=l244 lab=vbn}
C {lab_pin.sym} 3870 30 0 1 {name=l245 lab=holdlim2}
C {lab_pin.sym} 3870 0 0 1 {name=l246 lab=vss}
T {sets hold release, sized for the drawn hold net} 3910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3850 150 0 0 {name=Mholdn2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3870 120 0 1 {name=l247 lab=holdlim2}
C {lab_pin.sym} 3830 150 0 0 {name=l248 lab=fire_b2}
C {lab_pin.sym} 3870 180 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 3870 150 0 1 {name=l250 lab=vss}
T {slow fall of hold} 3910 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 300 0 0 {name=Msink2 L=16.0 W=0.42 nf=1 mult=4 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 270 0 1 {name=l251 lab=plate2}
C {lab_pin.sym} 2880 300 0 0 {name=l252 lab=vsink}
C {lab_pin.sym} 2920 330 0 1 {name=l253 lab=sink2}
C {lab_pin.sym} 2920 300 0 1 {name=l254 lab=vss}
T {nA sink, 3 us fall} 2960 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 450 0 0 {name=Mdrain2 L=0.15 W=0.42 nf=1 mult=4 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 420 0 1 {name=l255 lab=sink2}
C {lab_pin.sym} 2880 450 0 0 {name=l256 lab=inj_en_b}
C {lab_pin.sym} 2920 480 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 2920 450 0 1 {name=l258 lab=vss}
T {exit switch, away from plate} 2960 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -300 0 0 {name=Mup2 L=4 W=0.42 nf=1 mult=4 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -330 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 3280 -300 0 0 {name=l260 lab=vbp}
C {lab_pin.sym} 3320 -270 0 1 {name=l261 lab=up2}
C {lab_pin.sym} 3320 -300 0 1 {name=l262 lab=vdd}
T {ramp current, sized for the drawn ramp net} 3360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -150 0 0 {name=Mupen2 L=0.15 W=0.42 nf=1 mult=4 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -180 0 1 {name=l263 lab=up2}
C {lab_pin.sym} 3280 -150 0 0 {name=l264 lab=inj_en_b}
C {lab_pin.sym} 3320 -120 0 1 {name=l265 lab=ramp2}
C {lab_pin.sym} 3320 -150 0 1 {name=l266 lab=vdd}
T {ramp current in test mode} 3360 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3550 -150 0 0 {name=Msteer2 L=0.15 W=0.42 nf=1 mult=4 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3570 -180 0 1 {name=l267 lab=up2}
C {lab_pin.sym} 3530 -150 0 0 {name=l268 lab=inj_en_b}
C {lab_pin.sym} 3570 -120 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 3570 -150 0 1 {name=l270 lab=vss}
T {steers ramp current in idle} 3610 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 150 0 0 {name=Mdown2 L=0.15 W=0.42 nf=1 mult=4 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 120 0 1 {name=l271 lab=ramp2}
C {lab_pin.sym} 3280 150 0 0 {name=l272 lab=inj_en_b}
C {lab_pin.sym} 3320 180 0 1 {name=l273 lab=down2}
C {lab_pin.sym} 3320 150 0 1 {name=l274 lab=vss}
T {ramp off in idle} 3360 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 300 0 0 {name=Mdownlim2 L=0.15 W=0.42 nf=1 mult=4 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 270 0 1 {name=l275 lab=down2}
C {lab_pin.sym} 3280 300 0 0 {name=l276 lab=vdown}
C {lab_pin.sym} 3320 330 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 3320 300 0 1 {name=l278 lab=vss}
T {slow ramp fall at exit} 3360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3550 300 0 0 {name=Mpre2 L=0.15 W=0.42 nf=1 mult=4 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3570 270 0 1 {name=l279 lab=pre2}
C {lab_pin.sym} 3530 300 0 0 {name=l280 lab=vstart}
C {lab_pin.sym} 3570 330 0 1 {name=l281 lab=ramp2}
C {lab_pin.sym} 3570 300 0 1 {name=l282 lab=vss}
T {lifts ramp to Mpass turn-on} 3610 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3550 150 0 0 {name=Mpreen2 L=0.15 W=0.42 nf=1 mult=4 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3570 120 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 3530 150 0 0 {name=l284 lab=inj_en_b}
C {lab_pin.sym} 3570 180 0 1 {name=l285 lab=pre2}
C {lab_pin.sym} 3570 150 0 1 {name=l286 lab=vdd}
T {lift only at entry} 3610 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 500 0 0 {name=Mramp2 L=1.2 W=1.2 nf=1 mult=4 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 470 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 3280 500 0 0 {name=l288 lab=ramp2}
C {lab_pin.sym} 3320 530 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 3320 500 0 1 {name=l290 lab=vss}
T {gate cap sets ramp slew} 3360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -800 0 0 {name=Mgate0a L=1.4 W=1.42 nf=1 mult=1 ad=0.4118 pd=3.42 as=0.4118 ps=3.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -830 0 1 {name=l292 lab=plate0}
C {lab_pin.sym} -40 -800 0 0 {name=l293 lab=bottom0a}
C {lab_pin.sym} 0 -770 0 1 {name=l294 lab=plate0}
C {lab_pin.sym} 0 -800 0 1 {name=l295 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -20 -1000 0 0 {name=Mkeep0a L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -1030 0 1 {name=l296 lab=vdd}
C {lab_pin.sym} -40 -1000 0 0 {name=l297 lab=vkeep}
C {lab_pin.sym} 0 -970 0 1 {name=l298 lab=bottom0a}
C {lab_pin.sym} 0 -1000 0 1 {name=l299 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -800 0 0 {name=Mgate1a L=1.4 W=1.42 nf=1 mult=1 ad=0.4118 pd=3.42 as=0.4118 ps=3.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -830 0 1 {name=l300 lab=plate1}
C {lab_pin.sym} 80 -800 0 0 {name=l301 lab=bottom1a}
C {lab_pin.sym} 120 -770 0 1 {name=l302 lab=plate1}
C {lab_pin.sym} 120 -800 0 1 {name=l303 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1000 0 0 {name=Mkeep1a L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -1030 0 1 {name=l304 lab=vdd}
C {lab_pin.sym} 80 -1000 0 0 {name=l305 lab=vkeep}
C {lab_pin.sym} 120 -970 0 1 {name=l306 lab=bottom1a}
C {lab_pin.sym} 120 -1000 0 1 {name=l307 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 -800 0 0 {name=Mgate1b L=1.4 W=1.42 nf=1 mult=1 ad=0.4118 pd=3.42 as=0.4118 ps=3.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -830 0 1 {name=l308 lab=plate1}
C {lab_pin.sym} 200 -800 0 0 {name=l309 lab=bottom1b}
C {lab_pin.sym} 240 -770 0 1 {name=l310 lab=plate1}
C {lab_pin.sym} 240 -800 0 1 {name=l311 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 -1000 0 0 {name=Mkeep1b L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -1030 0 1 {name=l312 lab=vdd}
C {lab_pin.sym} 200 -1000 0 0 {name=l313 lab=vkeep}
C {lab_pin.sym} 240 -970 0 1 {name=l314 lab=bottom1b}
C {lab_pin.sym} 240 -1000 0 1 {name=l315 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 -800 0 0 {name=Mgate2a L=1.4 W=1.42 nf=1 mult=1 ad=0.4118 pd=3.42 as=0.4118 ps=3.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -830 0 1 {name=l316 lab=plate2}
C {lab_pin.sym} 320 -800 0 0 {name=l317 lab=bottom2a}
C {lab_pin.sym} 360 -770 0 1 {name=l318 lab=plate2}
C {lab_pin.sym} 360 -800 0 1 {name=l319 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 -1000 0 0 {name=Mkeep2a L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -1030 0 1 {name=l320 lab=vdd}
C {lab_pin.sym} 320 -1000 0 0 {name=l321 lab=vkeep}
C {lab_pin.sym} 360 -970 0 1 {name=l322 lab=bottom2a}
C {lab_pin.sym} 360 -1000 0 1 {name=l323 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 -800 0 0 {name=Mgate2b L=1.4 W=1.42 nf=1 mult=1 ad=0.4118 pd=3.42 as=0.4118 ps=3.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -830 0 1 {name=l324 lab=plate2}
C {lab_pin.sym} 440 -800 0 0 {name=l325 lab=bottom2b}
C {lab_pin.sym} 480 -770 0 1 {name=l326 lab=plate2}
C {lab_pin.sym} 480 -800 0 1 {name=l327 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 -1000 0 0 {name=Mkeep2b L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -1030 0 1 {name=l328 lab=vdd}
C {lab_pin.sym} 440 -1000 0 0 {name=l329 lab=vkeep}
C {lab_pin.sym} 480 -970 0 1 {name=l330 lab=bottom2b}
C {lab_pin.sym} 480 -1000 0 1 {name=l331 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 580 -800 0 0 {name=Mgate2c L=1.4 W=1.42 nf=1 mult=1 ad=0.4118 pd=3.42 as=0.4118 ps=3.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -830 0 1 {name=l332 lab=plate2}
C {lab_pin.sym} 560 -800 0 0 {name=l333 lab=bottom2c}
C {lab_pin.sym} 600 -770 0 1 {name=l334 lab=plate2}
C {lab_pin.sym} 600 -800 0 1 {name=l335 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 -1000 0 0 {name=Mkeep2c L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -1030 0 1 {name=l336 lab=vdd}
C {lab_pin.sym} 560 -1000 0 0 {name=l337 lab=vkeep}
C {lab_pin.sym} 600 -970 0 1 {name=l338 lab=bottom2c}
C {lab_pin.sym} 600 -1000 0 1 {name=l339 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -800 0 0 {name=Mgate2d L=1.4 W=1.42 nf=1 mult=1 ad=0.4118 pd=3.42 as=0.4118 ps=3.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -830 0 1 {name=l340 lab=plate2}
C {lab_pin.sym} 680 -800 0 0 {name=l341 lab=bottom2d}
C {lab_pin.sym} 720 -770 0 1 {name=l342 lab=plate2}
C {lab_pin.sym} 720 -800 0 1 {name=l343 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1000 0 0 {name=Mkeep2d L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -1030 0 1 {name=l344 lab=vdd}
C {lab_pin.sym} 680 -1000 0 0 {name=l345 lab=vkeep}
C {lab_pin.sym} 720 -970 0 1 {name=l346 lab=bottom2d}
C {lab_pin.sym} 720 -1000 0 1 {name=l347 lab=vdd}
T {gate caps in inversion, in series with the units} 0 -880 0 0 0.2 0.2 {}
T {keepers, on only while refresh is high} 0 -1080 0 0 0.2 0.2 {}
T {The controller raises refresh at each test-mode entry, with the preamp loop held, so the keepers set every
bottom plate to vdd whatever the supply did before. Otherwise they are off pfets and never move a pulse.} 0 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1950 0 0 {name=Mkeepon L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1920 0 1 {name=l348 lab=vkeep}
C {lab_pin.sym} -220 1950 0 0 {name=l349 lab=refresh}
C {lab_pin.sym} -180 1980 0 1 {name=l350 lab=keepsink}
C {lab_pin.sym} -180 1950 0 1 {name=l351 lab=vss}
T {refresh switch} -140 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1800 0 0 {name=Mkeepsink L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1770 0 1 {name=l360 lab=keepsink}
C {lab_pin.sym} -220 1800 0 0 {name=l361 lab=vbn}
C {lab_pin.sym} -180 1830 0 1 {name=l362 lab=vss}
C {lab_pin.sym} -180 1800 0 1 {name=l363 lab=vss}
T {about 1 uA off vbn: the keepers come on over about 100 ns, after the loop hold has closed} -140 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 2100 0 0 {name=Mkeepoff L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 2070 0 1 {name=l352 lab=keepsrc}
C {lab_pin.sym} -220 2100 0 0 {name=l353 lab=refresh}
C {lab_pin.sym} -180 2130 0 1 {name=l354 lab=vkeep}
C {lab_pin.sym} -180 2100 0 1 {name=l355 lab=vdd}
T {release switch} -140 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 2250 0 0 {name=Mkeeplim L=4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 2220 0 1 {name=l356 lab=vdd}
C {lab_pin.sym} -220 2250 0 0 {name=l357 lab=vbp}
C {lab_pin.sym} -180 2280 0 1 {name=l358 lab=keepsrc}
C {lab_pin.sym} -180 2250 0 1 {name=l359 lab=vdd}
T {about 0.1 uA off vbp: the seven gates rise over about 150 ns, so the keepers let go gently} -140 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 2400 0 0 {name=Mkeepup L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 2370 0 1 {name=l900 lab=vkeep}
C {lab_pin.sym} -220 2400 0 0 {name=l901 lab=por_n}
C {lab_pin.sym} -180 2430 0 1 {name=l902 lab=vdd}
C {lab_pin.sym} -180 2400 0 1 {name=l903 lab=vdd}
T {keepers off until ready, so that no series gate sits at vdd when in comes up} -140 2380 0 0 0.2 0.2 {}
