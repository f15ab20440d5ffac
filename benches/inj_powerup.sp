* pintail-front injector after power-up: code 7 after the reset's release, from each supply history, against the operating point
.param cdet=10p
.param a0=1 b0=0 a1=1 b1=0 amid=1 bmid=0 a2=1 b2=0
.param tramp=1u tbias=1p tmove=1 tedge=1u twidth=1u ibias0=10u tentry=1u
.include $ROOT/spice/channel.spice
Xdut in out ibias vinj inj_en inj_fire0 inj_fire1 inj_fire2 refresh hold por_n vdd vss channel

* supply: from v0, ramped to v1, then moved through vmid to v2 (a dip or a step); each level is a*vdd + b
* reference: ramped along the supply from tbias on
.param v0={a0*vdd+b0} v1={a1*vdd+b1} vmid={amid*vdd+bmid} v2={a2*vdd+b2}
Vsupply vdd_source 0 PWL(0 {v0} {tramp} {v1} {tmove} {v1} {tmove+tedge} {vmid} {tmove+tedge+twidth} {vmid} {tmove+2*tedge+twidth} {v2})
Rsupply vdd_source vdd 1
Vground vss 0 0
Ibias vdd ibias PWL(0 {ibias0} {tbias} {ibias0} {tbias+tramp} 10u)
Rbias vdd ibias 1G
Vinj vinj_source 0 0.5
Rinj vinj_source vinj 100

* strip, no hit
Cdet in vss {cdet}

* sampling switch, held closed, and its 1 pF capacitor
Xswitch out vdd smp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
Xsample smp vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

* test-mode entry as the controller makes it at a period of 16 clocks: refresh for 16, hold for 32, code 7 one lead period later
Vinj_en inj_en_source 0 PWL(0 0 {tentry} 0 {tentry+1n} {v2})
Rinj_en inj_en_source inj_en 100
Vrefresh refresh_source 0 PWL(0 0 {tentry} 0 {tentry+1n} {v2} {tentry+400n} {v2} {tentry+401n} 0)
Rrefresh refresh_source refresh 100
Vhold hold_source 0 PWL(0 0 {tentry} 0 {tentry+1n} {v2} {tentry+800n} {v2} {tentry+801n} 0)
Rhold hold_source hold 100
Vfire fire_source 0 PWL(0 0 {tentry+1200n} 0 {tentry+1201n} {v2})
Rfire0 fire_source inj_fire0 100
Rfire1 fire_source inj_fire1 100
Rfire2 fire_source inj_fire2 100

* timing marks every 1 ns from 60 ns before the fire, so that the baseline and the pulse are taken at a fine step
Vmarks marks 0 PULSE(0 1 {tentry+1140n} 0.2n 0.2n 0.1n 1n)
Rmarks marks 0 1k

* Trapezoidal steps of 1 us across the reset's release rang and left pre at a rail at ss_hot.
* A tighter truncation-error control takes them finely there.
.option trtol=1

* The cases from zero step at up to 1 us until the marks begin.
.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
save v(smp) v(por_n) v(vdd) v(xdut.xinjector.bottom0a) v(xdut.xinjector.bottom1a) v(xdut.xinjector.bottom1b)
+ v(xdut.xinjector.bottom2a) v(xdut.xinjector.bottom2b) v(xdut.xinjector.bottom2c) v(xdut.xinjector.bottom2d)

* from the operating point
reset
tran 0.05n 2.4u 0 20n
wrdata inj_powerup_op.dat v(smp) v(por_n) v(vdd) v(xdut.xinjector.bottom0a) v(xdut.xinjector.bottom1a) v(xdut.xinjector.bottom1b) v(xdut.xinjector.bottom2a) v(xdut.xinjector.bottom2b) v(xdut.xinjector.bottom2c) v(xdut.xinjector.bottom2d)

* from the operating point at 1.98 V, the step's reference
alterparam a0=0
alterparam b0=1.98
alterparam a1=0
alterparam b1=1.98
alterparam amid=0
alterparam bmid=1.98
alterparam a2=0
alterparam b2=1.98
reset
tran 0.05n 2.4u 0 20n
wrdata inj_powerup_op_high.dat v(smp) v(por_n) v(vdd) v(xdut.xinjector.bottom0a) v(xdut.xinjector.bottom1a) v(xdut.xinjector.bottom1b) v(xdut.xinjector.bottom2a) v(xdut.xinjector.bottom2b) v(xdut.xinjector.bottom2c) v(xdut.xinjector.bottom2d)

* ramp of 1 us
alterparam b0=0
alterparam a1=1
alterparam b1=0
alterparam amid=1
alterparam bmid=0
alterparam a2=1
alterparam b2=0
alterparam ibias0=0
alterparam tentry=301u
reset
tran 0.05n 302.4u 0 1u uic
wrdata inj_powerup_ramp_1us.dat v(smp) v(por_n) v(vdd) v(xdut.xinjector.bottom0a) v(xdut.xinjector.bottom1a) v(xdut.xinjector.bottom1b) v(xdut.xinjector.bottom2a) v(xdut.xinjector.bottom2b) v(xdut.xinjector.bottom2c) v(xdut.xinjector.bottom2d)

* ramp of 200 us
alterparam tramp=200u
alterparam tentry=500u
reset
tran 0.05n 501.4u 0 1u uic
wrdata inj_powerup_ramp_200us.dat v(smp) v(por_n) v(vdd) v(xdut.xinjector.bottom0a) v(xdut.xinjector.bottom1a) v(xdut.xinjector.bottom1b) v(xdut.xinjector.bottom2a) v(xdut.xinjector.bottom2b) v(xdut.xinjector.bottom2c) v(xdut.xinjector.bottom2d)

* ramp of 1 ms
alterparam tramp=1m
alterparam tentry=1.3m
reset
tran 0.05n 1301.4u 0 1u uic
wrdata inj_powerup_ramp_1ms.dat v(smp) v(por_n) v(vdd) v(xdut.xinjector.bottom0a) v(xdut.xinjector.bottom1a) v(xdut.xinjector.bottom1b) v(xdut.xinjector.bottom2a) v(xdut.xinjector.bottom2b) v(xdut.xinjector.bottom2c) v(xdut.xinjector.bottom2d)

* ramp of 10 ms
alterparam tramp=10m
alterparam tentry=10.3m
reset
tran 0.05n 10301.4u 0 1u uic
wrdata inj_powerup_ramp_10ms.dat v(smp) v(por_n) v(vdd) v(xdut.xinjector.bottom0a) v(xdut.xinjector.bottom1a) v(xdut.xinjector.bottom1b) v(xdut.xinjector.bottom2a) v(xdut.xinjector.bottom2b) v(xdut.xinjector.bottom2c) v(xdut.xinjector.bottom2d)

* bias 100 us after a settled supply
alterparam tramp=1u
alterparam tbias=101u
alterparam tentry=402u
reset
tran 0.05n 403.4u 0 1u uic
wrdata inj_powerup_bias_late.dat v(smp) v(por_n) v(vdd) v(xdut.xinjector.bottom0a) v(xdut.xinjector.bottom1a) v(xdut.xinjector.bottom1b) v(xdut.xinjector.bottom2a) v(xdut.xinjector.bottom2b) v(xdut.xinjector.bottom2c) v(xdut.xinjector.bottom2d)

* 10 us dip to 1.0 V after power-up
alterparam amid=0
alterparam bmid=1
alterparam tbias=1p
alterparam tmove=300u
alterparam twidth=10u
alterparam tentry=612u
reset
tran 0.05n 613.4u 0 1u uic
wrdata inj_powerup_dip.dat v(smp) v(por_n) v(vdd) v(xdut.xinjector.bottom0a) v(xdut.xinjector.bottom1a) v(xdut.xinjector.bottom1b) v(xdut.xinjector.bottom2a) v(xdut.xinjector.bottom2b) v(xdut.xinjector.bottom2c) v(xdut.xinjector.bottom2d)

* supply moved from 1.62 to 1.98 V after power-up
alterparam a1=0
alterparam b1=1.62
alterparam bmid=1.98
alterparam a2=0
alterparam b2=1.98
alterparam tedge=10u
alterparam twidth=1u
alterparam tentry=611u
reset
tran 0.05n 612.4u 0 1u uic
wrdata inj_powerup_step.dat v(smp) v(por_n) v(vdd) v(xdut.xinjector.bottom0a) v(xdut.xinjector.bottom1a) v(xdut.xinjector.bottom1b) v(xdut.xinjector.bottom2a) v(xdut.xinjector.bottom2b) v(xdut.xinjector.bottom2c) v(xdut.xinjector.bottom2d)
.endc
.end
