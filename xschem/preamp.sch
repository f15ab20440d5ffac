v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pintail-front charge amplifier} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p_in lab=in}
C {devices/iopin.sym} -400 -180 0 0 {name=p_cf lab=cf}
C {devices/iopin.sym} -400 -160 0 0 {name=p_pre lab=pre}
C {devices/iopin.sym} -400 -120 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -400 -40 0 0 {name=p_vbn lab=vbn}
C {devices/iopin.sym} -400 0 0 0 {name=p_vbp lab=vbp}
C {devices/iopin.sym} -400 40 0 0 {name=p_vcp lab=vcp}
C {devices/iopin.sym} -400 80 0 0 {name=p_vcn lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.25 W=840 nf=336 mult=1 ad=121.8 pd=937.4 as=122.2 ps=951.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 sig_type=std_logic lab=drain}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 230 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input, 840/0.25 for 1/f} 40 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2 L=0.5 W=324 nf=72 mult=1 ad=46.98 pd=344.88 as=46.98 ps=344.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=src2}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=fold}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {72 units of 4.5/0.5, 680 uA: a small drain keeps the fold light and its ripple from vdd low} 40 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=Rs2 W=0.35 L=19.3 mult=72 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l10 sig_type=std_logic lab=src2}
C {lab_pin.sym} -20 -200 0 0 {name=l11 sig_type=std_logic lab=vss}
T {degeneration, 0.2 V} 20 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=M3 L=0.35 W=60 nf=12 mult=1 ad=8.7 pd=63.48 as=10.15 ps=74.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l12 sig_type=std_logic lab=fold}
C {lab_pin.sym} 280 100 0 0 {name=l13 sig_type=std_logic lab=vcpf}
C {lab_pin.sym} 320 130 0 0 {name=l14 sig_type=std_logic lab=pre}
C {lab_pin.sym} 320 100 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {lvt cascode, frees fold headroom} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M5 L=0.5 W=52 nf=26 mult=1 ad=8.12 pd=64.12 as=8.12 ps=64.12 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l16 sig_type=std_logic lab=pre}
C {lab_pin.sym} 280 300 0 0 {name=l17 sig_type=std_logic lab=vcnf}
C {lab_pin.sym} 320 330 0 0 {name=l18 sig_type=std_logic lab=load}
C {lab_pin.sym} 320 300 0 0 {name=l19 sig_type=std_logic lab=vss}
T {load cascode, low Vdsat} 340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M4 L=1 W=64 nf=16 mult=1 ad=10 pd=74 as=10 ps=74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l20 sig_type=std_logic lab=load}
C {lab_pin.sym} 280 500 0 0 {name=l21 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 320 530 0 0 {name=l22 sig_type=std_logic lab=src4}
C {lab_pin.sym} 320 500 0 0 {name=l23 sig_type=std_logic lab=vss}
T {8x MN0, 80 uA} 340 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 700 0 0 {name=Rs4 W=0.35 L=14 mult=8 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=l24 sig_type=std_logic lab=src4}
C {lab_pin.sym} 300 730 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 700 0 0 {name=l26 sig_type=std_logic lab=vss}
T {degeneration, 0.2 V} 320 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP0 L=0.5 W=4.5 nf=1 mult=1 ad=1.305 pd=9.58 as=1.305 ps=9.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l27 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 580 -400 0 0 {name=l28 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 620 -370 0 0 {name=l29 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 620 -400 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {M2 reference unit, the same 4.5/0.5} 640 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -600 0 0 {name=Rp0 W=0.35 L=19.3 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 600 -630 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -570 0 0 {name=l32 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 580 -600 0 0 {name=l33 sig_type=std_logic lab=vss}
T {one Rs2 unit} 620 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MP1 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l34 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 580 -200 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 -170 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -200 0 0 {name=l37 sig_type=std_logic lab=vss}
T {vbn unit, 10 uA} 640 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MN0 L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l38 sig_type=std_logic lab=vbnl}
C {lab_pin.sym} 880 -400 0 0 {name=l39 sig_type=std_logic lab=vbnl}
C {lab_pin.sym} 920 -370 0 0 {name=l40 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 920 -400 0 0 {name=l41 sig_type=std_logic lab=vss}
T {M4 reference} 940 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -200 0 0 {name=Rn0 W=0.35 L=14 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l42 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 900 -170 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {one Rs4 unit} 920 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=MN1 L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -630 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -600 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 -570 0 0 {name=l47 sig_type=std_logic lab=vbnl}
C {lab_pin.sym} 920 -600 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {vbp unit, 10 uA} 940 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=Rvbp W=0.35 L=400 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l49 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 900 30 0 0 {name=l50 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 880 0 0 0 {name=l51 sig_type=std_logic lab=vss}
T {slow, pre comes up first} 920 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=Cvbp model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l52 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 900 230 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {corner near 200 kHz} 920 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=Rvcp W=0.35 L=100 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l54 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1200 30 0 0 {name=l55 sig_type=std_logic lab=vcpf}
C {lab_pin.sym} 1180 0 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=Cvcp model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l57 sig_type=std_logic lab=vcpf}
C {lab_pin.sym} 1200 230 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=Rvcn W=0.35 L=300 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l59 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1500 30 0 0 {name=l60 sig_type=std_logic lab=vcnf}
C {lab_pin.sym} 1480 0 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=Cvcn model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l62 sig_type=std_logic lab=vcnf}
C {lab_pin.sym} 1500 230 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=Rvbn W=0.35 L=300 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l64 sig_type=std_logic lab=vbnl}
C {lab_pin.sym} 1800 30 0 0 {name=l65 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 1780 0 0 0 {name=l66 sig_type=std_logic lab=vss}
T {bias noise filter} 1820 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=Cvbn model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l67 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 1800 230 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=Cf model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l69 sig_type=std_logic lab=cf}
C {lab_pin.sym} 600 130 0 0 {name=l70 sig_type=std_logic lab=pre}
T {Cf 400 fF} 620 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 200 0 0 {name=MC L=0.35 W=140 nf=112 mult=1 ad=20.3 pd=172.48 as=20.66 ps=175.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 170 0 0 {name=l71 sig_type=std_logic lab=fold}
C {lab_pin.sym} -1020 200 0 0 {name=l72 sig_type=std_logic lab=vcnf}
C {lab_pin.sym} -980 230 0 0 {name=l73 sig_type=std_logic lab=drain}
C {lab_pin.sym} -980 200 0 0 {name=l74 sig_type=std_logic lab=vss}
T {input cascode, 112 fingers of 1.25/0.35: a narrow drain keeps the fold light, gate filtered to vss} -960 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=Cvbp2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l75 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 900 430 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=Cvbp3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l77 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 900 630 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {three units: vbpf must follow vdd within 1% at 40 MHz against its wiring to vss} 920 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=Ccomp model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l79 sig_type=std_logic lab=pre}
C {lab_pin.sym} 600 430 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {45 fF from vdd returns about half of the current that the fold's capacitance to vss draws} 620 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=Cbyp model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l81 sig_type=std_logic lab=pre}
C {lab_pin.sym} 600 630 0 0 {name=l82 sig_type=std_logic lab=fold}
T {fold bypass, 300 fF across M3: the signal passes the cascode above its pole, which keeps 45 deg with no strip; bottom plate on the fold} 620 545 0 0 0.2 0.2 {}
