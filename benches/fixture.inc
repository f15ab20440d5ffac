* Bench fixture: strip, injector controls and sampling load

* injection level
Vinj vinj_source 0 0.5
Rinj vinj_source vinj 100

* sampling switch, held closed, and its 1 pF capacitor
Xswitch out vdd smp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
Xsample smp vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

* strip model: detector capacitance, leakage and a trapezoidal charge (1 ns edges, 3 ns top)
Cdet in vss {cdet}
Ileak in vss {ileak}
Icharge in vss PWL(0 0 {tq} 0 {tq+1n} {qmip*0.9613e-6} {tq+4n} {qmip*0.9613e-6} {tq+5n} 0) AC {acq}

* injector controls, through the drivers' output resistance
Vinj_en inj_en_source 0 {en*vdd}
Rinj_en inj_en_source inj_en 100
Vfire0 fire0_source 0 PWL(0 0 {tfire} 0 {tfire+1n} {b0*vdd})
Rfire0 fire0_source inj_fire0 100
Vfire1 fire1_source 0 PWL(0 0 {tfire} 0 {tfire+1n} {b1*vdd})
Rfire1 fire1_source inj_fire1 100
Vfire2 fire2_source 0 PWL(0 0 {tfire} 0 {tfire+1n} {b2*vdd})
Rfire2 fire2_source inj_fire2 100

* entry refresh and loop hold, idle as the controller leaves them in data taking
Vrefresh refresh_source 0 0
Rrefresh refresh_source refresh 100
Vhold hold_source 0 0
Rhold hold_source hold 100
