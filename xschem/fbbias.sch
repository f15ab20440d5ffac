v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pintail-front feedback bias} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p_in lab=in}
C {devices/iopin.sym} -400 -160 0 0 {name=p_pre lab=pre}
C {devices/iopin.sym} -400 -120 0 0 {name=p_ibias lab=ibias}
C {devices/iopin.sym} -400 -80 0 0 {name=p_vbp lab=vbp}
C {devices/iopin.sym} -400 -40 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 0 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -400 40 0 0 {name=p_vcp lab=vcp}
C {devices/iopin.sym} -400 80 0 0 {name=p_vcn lab=vcn}
C {devices/iopin.sym} -400 120 0 0 {name=p_loop_rst lab=loop_rst}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {reference diode, bench 10 uA} 40 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CB0 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 200 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {reference decoupling} 220 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MB1 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 300 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 330 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l10 sig_type=std_logic lab=vss}
T {vbn unit} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MB2 L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 330 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 300 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {vbp diode unit} 340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MB3 L=1 W=2.6 nf=1 mult=1 ad=0.754 pd=5.78 as=0.754 ps=5.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l15 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 1300 0 0 {name=l16 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1330 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l18 sig_type=std_logic lab=vss}
T {6.5 uA, 0.65 of a vbn unit} 40 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=MB4 L=0.35 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l19 sig_type=std_logic lab=srcb4}
C {lab_pin.sym} -20 1100 0 0 {name=l20 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 1130 0 0 {name=l21 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 1100 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {one M3 finger at its current} 40 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=MB5 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1100 0 0 {name=l24 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 1130 0 0 {name=l25 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 320 1100 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {quarter unit} 340 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MB6 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l27 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 280 1300 0 0 {name=l28 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 320 1330 0 0 {name=l29 sig_type=std_logic lab=vcnsrc}
C {lab_pin.sym} 320 1300 0 0 {name=l30 sig_type=std_logic lab=vss}
T {load cascode gate, above Rs4 drop} 340 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MR2 L=1 W=4.8 nf=1 mult=1 ad=1.392 pd=10.18 as=1.392 ps=10.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l32 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 30 0 0 {name=l33 sig_type=std_logic lab=xrep}
C {lab_pin.sym} 620 0 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {M2 copy, trimmed for zero offset} 640 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MR1 L=0.25 W=7.5 nf=3 mult=1 ad=1.45 pd=11.16 as=1.45 ps=11.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l35 sig_type=std_logic lab=xdrain}
C {lab_pin.sym} 580 300 0 0 {name=l36 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 620 330 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l38 sig_type=std_logic lab=vss}
T {three input fingers, M1/112} 640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MR3 L=0.35 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l39 sig_type=std_logic lab=xrep}
C {lab_pin.sym} 880 0 0 0 {name=l40 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 920 30 0 0 {name=l41 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 920 0 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {M3 scaled 1/120, lvt} 940 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MR5 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l43 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 880 300 0 0 {name=l44 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 920 330 0 0 {name=l45 sig_type=std_logic lab=rload}
C {lab_pin.sym} 920 300 0 0 {name=l46 sig_type=std_logic lab=vss}
T {M5 copy, minimum width} 940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MR4 L=1 W=0.43 nf=1 mult=1 ad=0.1247 pd=1.44 as=0.1247 ps=1.44 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l47 sig_type=std_logic lab=rload}
C {lab_pin.sym} 880 500 0 0 {name=l48 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 530 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 500 0 0 {name=l50 sig_type=std_logic lab=vss}
T {M4 scaled 1/150} 940 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 300 0 0 {name=CR model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l51 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1100 330 0 0 {name=l52 sig_type=std_logic lab=vss}
T {replica loop pole} 1120 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN1a L=4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l53 sig_type=std_logic lab=nap}
C {lab_pin.sym} -20 900 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 930 0 0 {name=l55 sig_type=std_logic lab=nas1}
C {lab_pin.sym} 20 900 0 0 {name=l56 sig_type=std_logic lab=vss}
T {series stack, about 100 nA} 40 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MN1b L=4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l57 sig_type=std_logic lab=nas1}
C {lab_pin.sym} 180 900 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 930 0 0 {name=l59 sig_type=std_logic lab=nas2}
C {lab_pin.sym} 220 900 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MN1c L=4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l61 sig_type=std_logic lab=nas2}
C {lab_pin.sym} 380 900 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 930 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MN2 L=4 W=18 nf=18 mult=1 ad=2.61 pd=23.22 as=2.9 ps=25.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l66 sig_type=std_logic lab=nap}
C {lab_pin.sym} 20 530 0 0 {name=l67 sig_type=std_logic lab=nap}
C {lab_pin.sym} 20 500 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {eighteen units} 40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MN3 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 500 0 0 {name=l70 sig_type=std_logic lab=nap}
C {lab_pin.sym} 320 530 0 0 {name=l71 sig_type=std_logic lab=nan}
C {lab_pin.sym} 320 500 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {one unit, 1/18} 340 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MN4 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l73 sig_type=std_logic lab=nan}
C {lab_pin.sym} 280 700 0 0 {name=l74 sig_type=std_logic lab=nan}
C {lab_pin.sym} 320 730 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 700 0 0 {name=l76 sig_type=std_logic lab=vss}
T {nA mirror} 340 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MN5 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l77 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 580 700 0 0 {name=l78 sig_type=std_logic lab=nan}
C {lab_pin.sym} 620 730 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 700 0 0 {name=l80 sig_type=std_logic lab=vss}
T {sinks I_rep from vfb} 640 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MF L=0.18 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l81 sig_type=std_logic lab=in}
C {lab_pin.sym} 880 700 0 0 {name=l82 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 920 730 0 0 {name=l83 sig_type=std_logic lab=pre}
C {lab_pin.sym} 920 700 0 0 {name=l84 sig_type=std_logic lab=in}
T {feedback, well on in, L for vfb} 940 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MR10 L=0.18 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l85 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1180 700 0 0 {name=l86 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1220 730 0 0 {name=l87 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1220 700 0 0 {name=l88 sig_type=std_logic lab=vrep}
T {replica unit, same as MF} 1240 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=MR11 L=0.18 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l89 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1380 700 0 0 {name=l90 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1420 730 0 0 {name=l91 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1420 700 0 0 {name=l92 sig_type=std_logic lab=vrep}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MR12 L=0.18 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l93 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1580 700 0 0 {name=l94 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1620 730 0 0 {name=l95 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1620 700 0 0 {name=l96 sig_type=std_logic lab=vrep}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=MR13 L=0.18 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l97 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1780 700 0 0 {name=l98 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1820 730 0 0 {name=l99 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1820 700 0 0 {name=l100 sig_type=std_logic lab=vrep}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=MR14 L=0.18 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l101 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1980 700 0 0 {name=l102 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 2020 730 0 0 {name=l103 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 2020 700 0 0 {name=l104 sig_type=std_logic lab=vrep}
C {sky130_fd_pr/pfet_01v8.sym} 2200 700 0 0 {name=MR15 L=0.18 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 670 0 0 {name=l105 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2180 700 0 0 {name=l106 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 2220 730 0 0 {name=l107 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 2220 700 0 0 {name=l108 sig_type=std_logic lab=vrep}
C {sky130_fd_pr/pfet_01v8.sym} 2400 700 0 0 {name=MR16 L=0.18 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l109 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2380 700 0 0 {name=l110 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 2420 730 0 0 {name=l111 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 2420 700 0 0 {name=l112 sig_type=std_logic lab=vrep}
C {sky130_fd_pr/pfet_01v8.sym} 2600 700 0 0 {name=MR17 L=0.18 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 670 0 0 {name=l113 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2580 700 0 0 {name=l114 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 2620 730 0 0 {name=l115 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 2620 700 0 0 {name=l116 sig_type=std_logic lab=vrep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1000 0 0 {name=CF1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l117 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 900 1030 0 0 {name=l118 sig_type=std_logic lab=vss}
T {vfb decoupling} 920 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1500 0 0 {name=RB6 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1470 0 0 {name=l119 sig_type=std_logic lab=vcnsrc}
C {lab_pin.sym} 300 1530 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1500 0 0 {name=l121 sig_type=std_logic lab=vss}
T {copies the M4 source drop} 320 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1500 0 0 {name=RB4 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1470 0 0 {name=l122 sig_type=std_logic lab=srcb4}
C {lab_pin.sym} 600 1530 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1500 0 0 {name=l124 sig_type=std_logic lab=vss}
T {M2 headroom above the Rs2 drop} 620 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=MRC L=0.35 W=1.25 nf=1 mult=1 ad=0.3625 pd=3.08 as=0.3625 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l200 sig_type=std_logic lab=xrep}
C {lab_pin.sym} 2980 300 0 0 {name=l201 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3020 330 0 0 {name=l202 sig_type=std_logic lab=xdrain}
C {lab_pin.sym} 3020 300 0 0 {name=l203 sig_type=std_logic lab=vss}
T {one MC finger, same density and Vds as M1} 3040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MSW L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l204 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1180 1000 0 0 {name=l205 sig_type=std_logic lab=loop_rst}
C {lab_pin.sym} 1220 1030 0 0 {name=l206 sig_type=std_logic lab=in}
C {lab_pin.sym} 1220 1000 0 0 {name=l207 sig_type=std_logic lab=vss}
T {loop reset, 6k at 0.75 V and 68k at 0.85 V at ss_cold, 3.3 fF on in when off} 1240 945 0 0 0.2 0.2 {}
