* pintail-front linearity: hits of 0.25 to 10 MIP on a 10 pF strip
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
foreach charge 0.25 0.5 1 2 4 6 8 10
  alterparam qmip=$charge
  reset
  tran 0.05n 150n
  wrdata linearity_{$charge}.dat v(smp)
end
.endc
.end
