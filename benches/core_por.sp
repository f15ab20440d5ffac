* pintail-front power-on reset alone: rising trip level on a slow supply ramp
.include $ROOT/benches/bias_diodes.inc
Vground vss 0 0

* bias full from 200 us, supply up over 1.5 ms
Vramp vdd 0 PWL(0 0 1.5m {vdd} 1.7m {vdd})
Iramp vdd ibias PWL(0 0 200u 10u)
Xbias ibias vbp vdd vss bias_diodes
Xpor vss loop_rst por_n ibias vbp vdd vss por
Xswitch vss loop_rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
Cinput por_n vss 5f

.control
set num_threads=1
save v(vdd) v(xpor.vdd_ok)
tran 1u 1.7m 0 1u uic
let margin = v(xpor.vdd_ok) - 0.5 * v(vdd)
meas tran t_trip when margin=0 rise=last
meas tran trip_rise_v find v(vdd) at=t_trip
.endc
.end
