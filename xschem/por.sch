v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pintail-front power-on reset} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p_hold lab=hold}
C {devices/iopin.sym} -400 -160 0 0 {name=p_loop_rst lab=loop_rst}
C {devices/iopin.sym} -400 -120 0 0 {name=p_por_n lab=por_n}
C {devices/iopin.sym} -400 -80 0 0 {name=p_ibias lab=ibias}
C {devices/iopin.sym} -400 -40 0 0 {name=p_vbp lab=vbp}
C {devices/iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPS L=20 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {sense diode, long for a flat Vsg over corners} 40 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNS L=9 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=sense}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {170 nA sink, twice the trip current} 340 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPM L=20 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=sense}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vdd_ok}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {trip where it carries the pull-down current} 640 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNA1 L=12 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=vdd_ok}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=pull_mid}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {60 nA, sets the falling trip} 940 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNA2 L=12 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=pull_mid}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNB1 L=15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=hyst}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=hyst_mid1}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {25 nA more below the trip, hysteresis} 1540 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNB2 L=15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 sig_type=std_logic lab=hyst_mid1}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=hyst_mid2}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNB3 L=15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 sig_type=std_logic lab=hyst_mid2}
C {lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 30 0 0 {name=l31 sig_type=std_logic lab=hyst_mid3}
C {lab_pin.sym} 2120 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNB4 L=15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=hyst_mid3}
C {lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNH L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l37 sig_type=std_logic lab=vdd_ok}
C {lab_pin.sym} 280 300 0 0 {name=l38 sig_type=std_logic lab=vdd_low}
C {lab_pin.sym} 320 330 0 0 {name=l39 sig_type=std_logic lab=hyst}
C {lab_pin.sym} 320 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {hysteresis switch} 340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNL L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l41 sig_type=std_logic lab=vdd_ok}
C {lab_pin.sym} 580 300 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 330 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {leak to vss without a bias} 640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=MPX L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l46 sig_type=std_logic lab=vdd_ok}
C {lab_pin.sym} 920 330 0 0 {name=l47 sig_type=std_logic lab=vdd_low}
C {lab_pin.sym} 920 300 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {lvt, high from the lowest supply} 940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNX L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l49 sig_type=std_logic lab=vdd_low}
C {lab_pin.sym} 1180 300 0 0 {name=l50 sig_type=std_logic lab=vdd_ok}
C {lab_pin.sym} 1220 330 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MPT1A L=20 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l54 sig_type=std_logic lab=vbp_local}
C {lab_pin.sym} 1520 330 0 0 {name=l55 sig_type=std_logic lab=timer1_mid}
C {lab_pin.sym} 1520 300 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {30 nA into C1} 1540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MPT1B L=20 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l57 sig_type=std_logic lab=timer1_mid}
C {lab_pin.sym} 1780 300 0 0 {name=l58 sig_type=std_logic lab=vbp_local}
C {lab_pin.sym} 1820 330 0 0 {name=l59 sig_type=std_logic lab=timer1}
C {lab_pin.sym} 1820 300 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MND1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l61 sig_type=std_logic lab=timer1}
C {lab_pin.sym} 2080 300 0 0 {name=l62 sig_type=std_logic lab=vdd_low}
C {lab_pin.sym} 2120 330 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 300 0 0 {name=l64 sig_type=std_logic lab=vss}
T {clears C1 below the trip} 2140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MP1A L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l66 sig_type=std_logic lab=timer1}
C {lab_pin.sym} 20 630 0 0 {name=l67 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 20 600 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {Schmitt trigger, lvt pull-up} 40 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MP1B L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l69 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 280 600 0 0 {name=l70 sig_type=std_logic lab=timer1}
C {lab_pin.sym} 320 630 0 0 {name=l71 sig_type=std_logic lab=rst_early}
C {lab_pin.sym} 320 600 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=MP1C L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l73 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 580 600 0 0 {name=l74 sig_type=std_logic lab=rst_early}
C {lab_pin.sym} 620 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MN1A L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l77 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 880 600 0 0 {name=l78 sig_type=std_logic lab=timer1}
C {lab_pin.sym} 920 630 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN1B L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l81 sig_type=std_logic lab=rst_early}
C {lab_pin.sym} 1180 600 0 0 {name=l82 sig_type=std_logic lab=timer1}
C {lab_pin.sym} 1220 630 0 0 {name=l83 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1220 600 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MN1C L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l86 sig_type=std_logic lab=rst_early}
C {lab_pin.sym} 1520 630 0 0 {name=l87 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1520 600 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MPT2A L=20 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l90 sig_type=std_logic lab=vbp_local}
C {lab_pin.sym} 1820 630 0 0 {name=l91 sig_type=std_logic lab=timer2_mid}
C {lab_pin.sym} 1820 600 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {30 nA into C2} 1840 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MPT2B L=20 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l93 sig_type=std_logic lab=timer2_mid}
C {lab_pin.sym} 2080 600 0 0 {name=l94 sig_type=std_logic lab=vbp_local}
C {lab_pin.sym} 2120 630 0 0 {name=l95 sig_type=std_logic lab=timer2}
C {lab_pin.sym} 2120 600 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MND2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l97 sig_type=std_logic lab=timer2}
C {lab_pin.sym} -20 900 0 0 {name=l98 sig_type=std_logic lab=rst_early}
C {lab_pin.sym} 20 930 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l100 sig_type=std_logic lab=vss}
T {clears C2 until the first release} 40 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=MP2A L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=l102 sig_type=std_logic lab=timer2}
C {lab_pin.sym} 320 930 0 0 {name=l103 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 320 900 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {Schmitt trigger, lvt pull-up} 340 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 900 0 0 {name=MP2B L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l105 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 580 900 0 0 {name=l106 sig_type=std_logic lab=timer2}
C {lab_pin.sym} 620 930 0 0 {name=l107 sig_type=std_logic lab=rst_late}
C {lab_pin.sym} 620 900 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 900 0 0 {name=MP2C L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l109 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 880 900 0 0 {name=l110 sig_type=std_logic lab=rst_late}
C {lab_pin.sym} 920 930 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MN2A L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l113 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1180 900 0 0 {name=l114 sig_type=std_logic lab=timer2}
C {lab_pin.sym} 1220 930 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MN2B L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l117 sig_type=std_logic lab=rst_late}
C {lab_pin.sym} 1480 900 0 0 {name=l118 sig_type=std_logic lab=timer2}
C {lab_pin.sym} 1520 930 0 0 {name=l119 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1520 900 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MN2C L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 900 0 0 {name=l122 sig_type=std_logic lab=rst_late}
C {lab_pin.sym} 1820 930 0 0 {name=l123 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1820 900 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=MPP L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 900 0 0 {name=l126 sig_type=std_logic lab=rst_late}
C {lab_pin.sym} 2120 930 0 0 {name=l127 sig_type=std_logic lab=por_n}
C {lab_pin.sym} 2120 900 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {weaker than the lvt stage ahead} 2140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNP L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l129 sig_type=std_logic lab=por_n}
C {lab_pin.sym} -20 1200 0 0 {name=l130 sig_type=std_logic lab=rst_late}
C {lab_pin.sym} 20 1230 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MPG1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1200 0 0 {name=l134 sig_type=std_logic lab=hold}
C {lab_pin.sym} 320 1230 0 0 {name=l135 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 320 1200 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {NOR of reset and hold, weak pull-up} 340 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MPG2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l137 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 580 1200 0 0 {name=l138 sig_type=std_logic lab=rst_early}
C {lab_pin.sym} 620 1230 0 0 {name=l139 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 620 1200 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MNG1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l141 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 880 1200 0 0 {name=l142 sig_type=std_logic lab=rst_early}
C {lab_pin.sym} 920 1230 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNG2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l145 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 1180 1200 0 0 {name=l146 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 1230 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1200 0 0 {name=MPO L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l150 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 1520 1230 0 0 {name=l151 sig_type=std_logic lab=loop_rst}
C {lab_pin.sym} 1520 1200 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {fast rise, lvt for low supply, long against idle leakage} 1540 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l153 sig_type=std_logic lab=loop_rst}
C {lab_pin.sym} 1780 1200 0 0 {name=l154 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 1820 1230 0 0 {name=l155 sig_type=std_logic lab=limit}
C {lab_pin.sym} 1820 1200 0 0 {name=l156 sig_type=std_logic lab=vss}
T {release switch} 1840 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MNI L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l157 sig_type=std_logic lab=limit}
C {lab_pin.sym} 2080 1200 0 0 {name=l158 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 1230 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1200 0 0 {name=l160 sig_type=std_logic lab=vss}
T {1.2 uA, an eighth of the diode: a fall of about 300 ns} 2140 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=C1 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l161 sig_type=std_logic lab=timer1}
C {lab_pin.sym} 0 1530 0 0 {name=l162 sig_type=std_logic lab=vss}
T {first delay, about 50 us at tt} 20 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1500 0 0 {name=C2 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1470 0 0 {name=l163 sig_type=std_logic lab=timer2}
C {lab_pin.sym} 300 1530 0 0 {name=l164 sig_type=std_logic lab=vss}
T {second delay, about 52 us at tt} 320 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1500 0 0 {name=CL model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l165 sig_type=std_logic lab=loop_rst}
C {lab_pin.sym} 600 1530 0 0 {name=l166 sig_type=std_logic lab=vss}
T {own load, sets the release slope} 620 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1500 0 0 {name=RVBP W=0.35 L=300 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2400 1470 0 0 {name=l400 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2400 1530 0 0 {name=l401 sig_type=std_logic lab=vbp_local}
C {lab_pin.sym} 2380 1500 0 0 {name=l402 sig_type=std_logic lab=vss}
T {about 300 kohm: the timers' gates would otherwise load vbp and let the supply into the shaper and buffer} 2420 1445 0 0 0.2 0.2 {}
