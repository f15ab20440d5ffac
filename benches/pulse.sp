* pintail-front pulse: one 1 MIP hit on the strip model
.param cdet=10p qmip=1 ileak=0 tq=20n en=0 b0=0 b1=0 b2=0 tfire=1 acq=1
.include $ROOT/spice/channel.spice
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
Xdut in out ibias vinj inj_en inj_fire0 inj_fire1 inj_fire2 refresh hold por_n vdd vss channel
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(smp)
tran 0.05n 150n
wrdata pulse.dat v(smp)
.endc
.end
