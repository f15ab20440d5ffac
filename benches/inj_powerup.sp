* pintail-front injector from power-up: code 7 after test-mode entry, from the operating point and after a supply ramp
.param cdet=10p settled=1 tentry=1u tlead=800n
.include $ROOT/spice/channel.spice
Xdut in out ibias vinj inj_en inj_fire0 inj_fire1 inj_fire2 vdd vss channel

* supply and reference: flat from the operating point, or ramped from zero in 1 us
Vsupply vdd_source 0 PWL(0 {settled*vdd} 1u {vdd})
Rsupply vdd_source vdd 1
Vground vss 0 0
Ibias vdd ibias PWL(0 {settled*10u} 1u 10u)
Rbias vdd ibias 1G
Vinj vinj_source 0 0.5
Rinj vinj_source vinj 100

* strip, no hit
Cdet in vss {cdet}

* sampling switch, held closed, and its 1 pF capacitor
Xswitch out vdd smp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
Xsample smp vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

* test-mode entry, then code 7 one lead period later
Vinj_en inj_en_source 0 PWL(0 0 {tentry} 0 {tentry+1n} {vdd})
Rinj_en inj_en_source inj_en 100
Vfire fire_source 0 PWL(0 0 {tentry+tlead} 0 {tentry+tlead+1n} {vdd})
Rfire0 fire_source inj_fire0 100
Rfire1 fire_source inj_fire1 100
Rfire2 fire_source inj_fire2 100

* timing marks every 1 ns from the fire on, so that the pulse is taken at a fine step
Vmarks marks 0 PULSE(0 1 {tentry+tlead} 0.2n 0.2n 0.1n 1n)
Rmarks marks 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(smp) v(xdut.xinjector.bottom0a) v(xdut.xinjector.bottom1a) v(xdut.xinjector.bottom1b)
+ v(xdut.xinjector.bottom2a) v(xdut.xinjector.bottom2b) v(xdut.xinjector.bottom2c) v(xdut.xinjector.bottom2d)

* from the operating point
tran 0.05n 1.95u 0 20n
wrdata inj_powerup_op.dat v(smp) v(xdut.xinjector.bottom0a) v(xdut.xinjector.bottom1a) v(xdut.xinjector.bottom1b) v(xdut.xinjector.bottom2a) v(xdut.xinjector.bottom2b) v(xdut.xinjector.bottom2c) v(xdut.xinjector.bottom2d)

* from a supply ramp, entry 200 us after it; the step stays coarse until then
alterparam settled=0
alterparam tentry=201u
reset
tran 0.05n 201.95u 0 20n uic
wrdata inj_powerup_ramp.dat v(smp) v(xdut.xinjector.bottom0a) v(xdut.xinjector.bottom1a) v(xdut.xinjector.bottom1b) v(xdut.xinjector.bottom2a) v(xdut.xinjector.bottom2b) v(xdut.xinjector.bottom2c) v(xdut.xinjector.bottom2d)
.endc
.end
