* pintail-front power: idle supply current from a transient
.param cdet=10p qmip=1 ileak=0 tq=20n en=0 b0=0 b1=0 b2=0 tfire=1 acq=1
.include $ROOT/spice/channel.spice
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
Xdut in out ibias vinj inj_en inj_fire0 inj_fire1 inj_fire2 refresh hold por_n vdd vss channel
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsupply)
tran 1n 1u
meas tran supply_a avg i(vsupply) from=500n to=1u
let supply_mw = -supply_a * 1000 * @vsupply[dc]
echo "supply_mw = $&supply_mw"
.endc
.end
