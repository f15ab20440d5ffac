* pintail-front injection: codes 0 to 7 and the strip model at the code-7 charge
.param cdet=10p qmip=0 ileak=0 tq=20n en=1 b0=0 b1=0 b2=0 tfire=20n acq=1
.include $ROOT/spice/channel.spice
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
Xdut in out ibias vinj inj_en inj_fire0 inj_fire1 inj_fire2 refresh hold por_n vdd vss channel
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(smp)

* strip charge of code 7: seven nominal units at vinj, in MIP
let strip_mip = 7 * 10.95e-15 * 0.5 / 3.84522e-15
alterparam qmip=$&strip_mip
reset
tran 0.05n 150n
wrdata injection_strip.dat v(smp)

* inj_en is high from the start, so every plate idles at vinj
alterparam qmip=0
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4)
  alterparam b0=$&bit0
  alterparam b1=$&bit1
  alterparam b2=$&bit2
  reset
  tran 0.05n 150n
  wrdata injection_{$code}.dat v(smp)
end
.endc
.end
