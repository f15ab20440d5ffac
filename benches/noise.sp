* pintail-front noise: .noise and a 1 MIP pulse at 5, 10 and 20 pF, injector off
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
foreach capacitance 5p 10p 20p
  alterparam cdet=$capacitance
  reset
  tran 0.05n 150n
  wrdata noise_pulse_{$capacitance}.dat v(smp)
  noise v(smp) Icharge dec 20 100 10G 1
  let rms = onoise_total
  echo "$&rms" > noise_rms_{$capacitance}.txt
  print all > noise_devices_{$capacitance}.txt
end
.endc
.end
