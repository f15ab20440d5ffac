* pintail-front injector alone: code-7 charge into a virtual ground at the input level
.include $ROOT/benches/supply.inc
.include $ROOT/benches/bias_diodes.inc
Xbias ibias vbp vdd vss bias_diodes
Xinjector in vinj inj_en fire fire fire vss vdd ibias vbp vdd vss injector
Vin in 0 0.8
Vinj vinj_source 0 0.5
Rinj vinj_source vinj 100

* test mode on from the start, all three bits fired at 50 ns
Vinj_en inj_en_source 0 {vdd}
Rinj_en inj_en_source inj_en 100
Vfire fire_source 0 PWL(0 0 50n 0 51n {vdd})
Rfire fire_source fire 100

.control
set num_threads=1
save i(vin)
tran 0.05n 250n
meas tran q integ i(vin) from=45n to=245n
let q7 = abs(q) * 1e15
echo "q7_fc = $&q7"
.endc
.end
