* pintail-front leakage: a 1 MIP hit with and without 50 nA drawn from the input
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
foreach current 0 50n
  alterparam ileak=$current
  reset
  tran 0.05n 150n
  wrdata leakage_{$current}.dat v(smp)
end
.endc
.end
