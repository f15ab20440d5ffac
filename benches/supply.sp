* pintail-front supply: ripple on vdd to the sampled output, and the 1 MIP peak that scales it
.param cdet=10p qmip=1 ileak=0 tq=20n en=0 b0=0 b1=0 b2=0 tfire=1 acq=0
.include $ROOT/spice/channel.spice
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
Xdut in out ibias vinj inj_en inj_fire0 inj_fire1 inj_fire2 refresh hold por_n vdd vss channel
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(smp) v(vdd) v(xdut.pre) v(xdut.xpreamp.fold)

* 1 MIP on 10 pF
tran 0.05n 150n
wrdata supply_pulse.dat v(smp)

* ripple on the bench source, behind its 1 ohm
alter vsupply acmag = 1
ac dec 40 10k 100meg
let smp = mag(v(smp) / v(vdd))
let fold = mag(v(xdut.xpreamp.fold) / v(vdd))
let pre = mag(v(xdut.pre) / v(vdd))
wrdata supply_ac.dat smp fold pre
.endc
.end
