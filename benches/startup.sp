* pintail-front start-up: supply and bias reference ramp up from zero in 1 us
.param cdet=10p qmip=0 ileak=0 tq=1 en=0 b0=0 b1=0 b2=0 tfire=1 acq=0
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.inc
Xdut in out ibias vinj inj_en inj_fire0 inj_fire1 inj_fire2 vdd vss channel

* ramped supply and reference
Vsupply vdd_source 0 PWL(0 0 1u {vdd})
Rsupply vdd_source vdd 1
Vground vss 0 0
Ibias vdd ibias PWL(0 0 1u 10u)
Rbias vdd ibias 1G

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(smp) v(in) v(xdut.pre) v(xdut.xfbbias.vfb) v(xdut.xfbbias.vrep)
tran 10n 250u 0 100n uic
let pre = v(xdut.pre)
let vfb = v(xdut.xfbbias.vfb)
let vrep = v(xdut.xfbbias.vrep)
wrdata startup.dat v(smp) v(in) pre vfb vrep
.endc
.end
