* pintail-front bias range: idle power, the 1 MIP peak and ENC at 10 pF for ibias of 8, 10 and 12 uA
.param cdet=10p qmip=1 ileak=0 tq=20n en=0 b0=0 b1=0 b2=0 tfire=1 acq=1
.include $ROOT/spice/channel.spice
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
Xdut in out ibias vinj inj_en inj_fire0 inj_fire1 inj_fire2 refresh hold por_n vdd vss channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsupply) v(smp)
foreach reference 8u 10u 12u
  reset
  alter ibias dc = $reference
  tran 0.05n 1u
  wrdata bias_pulse_{$reference}.dat v(smp)
  meas tran supply_a avg i(vsupply) from=500n to=1u
  let supply_w = -supply_a * @vsupply[dc]
  echo "$&supply_w" > bias_power_{$reference}.txt
  noise v(smp) Icharge dec 20 100 10G 1
  let rms = onoise_total
  echo "$&rms" > bias_noise_{$reference}.txt
end
.endc
.end
