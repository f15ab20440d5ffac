* pintail-front leakage sweep: a 1 MIP hit with leakage in both polarities
.param cdet=10p qmip=1 ileak=0 tq=20n en=0 b0=0 b1=0 b2=0 tfire=1 acq=1
.include $ROOT/spice/channel.spice
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
Xdut in out ibias vinj inj_en inj_fire0 inj_fire1 inj_fire2 refresh hold por_n vdd vss channel
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(smp) v(in) v(xdut.pre)

* a positive current is drawn out of in, as a hit is; a negative one is pushed into in
foreach current -50n -20n -10n -5n -2n -1.5n -1n -0.7n -0.5n -0.3n -0.2n -0.1n 0 5n 10n 20n 50n 100n 150n 200n 250n 300n 400n 500n 700n 1u 2u
  alterparam ileak=$current
  reset
  tran 0.05n 150n
  let pre = v(xdut.pre)
  wrdata leakage_sweep_{$current}.dat v(smp) v(in) pre
end
.endc
.end
