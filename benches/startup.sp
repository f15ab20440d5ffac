* pintail-front start-up: supply ramps of 1 us to 10 ms with the bias reference along, and the bias arriving late
.param cdet=10p qmip=0 ileak=0 tq=1 en=0 b0=0 b1=0 b2=0 tfire=1 acq=0
.param tramp=1u tbias=1p tedge=1u
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.inc
Xdut in out ibias vinj inj_en inj_fire0 inj_fire1 inj_fire2 refresh hold por_n vdd vss channel

* supply from zero, and the reference ramped along it or stepped on tbias later
Vsupply vdd_source 0 PWL(0 0 {tramp} {vdd})
Rsupply vdd_source vdd 1
Vground vss 0 0
Ibias vdd ibias PWL(0 0 {tbias} 0 {tbias+tedge} 10u)
Rbias vdd ibias 1G

* Trapezoidal steps of 1 us across the reset's release rang and left pre at a rail at ss_hot.
* A tighter truncation-error control takes them finely there.
.option trtol=1

* Every case runs 400 us past the ramp's end or the bias's arrival at a step of up to 1 us.
.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
save v(smp) v(in) v(xdut.pre) v(xdut.xfbbias.vfb) v(xdut.xfbbias.vrep) v(xdut.loop_rst)

alterparam tramp=1u
alterparam tedge=1u
reset
tran 100n 401u 0 1u uic
let pre = v(xdut.pre)
let vfb = v(xdut.xfbbias.vfb)
let vrep = v(xdut.xfbbias.vrep)
let loop_rst = v(xdut.loop_rst)
wrdata startup_ramp_1us.dat v(smp) v(in) pre vfb vrep loop_rst

alterparam tramp=200u
alterparam tedge=200u
reset
tran 100n 600u 0 1u uic
let pre = v(xdut.pre)
let vfb = v(xdut.xfbbias.vfb)
let vrep = v(xdut.xfbbias.vrep)
let loop_rst = v(xdut.loop_rst)
wrdata startup_ramp_200us.dat v(smp) v(in) pre vfb vrep loop_rst

alterparam tramp=1m
alterparam tedge=1m
reset
tran 100n 1.4m 0 1u uic
let pre = v(xdut.pre)
let vfb = v(xdut.xfbbias.vfb)
let vrep = v(xdut.xfbbias.vrep)
let loop_rst = v(xdut.loop_rst)
wrdata startup_ramp_1ms.dat v(smp) v(in) pre vfb vrep loop_rst

alterparam tramp=10m
alterparam tedge=10m
reset
tran 100n 10.4m 0 1u uic
let pre = v(xdut.pre)
let vfb = v(xdut.xfbbias.vfb)
let vrep = v(xdut.xfbbias.vrep)
let loop_rst = v(xdut.loop_rst)
wrdata startup_ramp_10ms.dat v(smp) v(in) pre vfb vrep loop_rst

* bias 100 us after a settled supply
alterparam tramp=1u
alterparam tbias=101u
alterparam tedge=1u
reset
tran 100n 502u 0 1u uic
let pre = v(xdut.pre)
let vfb = v(xdut.xfbbias.vfb)
let vrep = v(xdut.xfbbias.vrep)
let loop_rst = v(xdut.loop_rst)
wrdata startup_bias_late.dat v(smp) v(in) pre vfb vrep loop_rst
.endc
.end
