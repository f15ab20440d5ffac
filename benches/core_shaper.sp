* pintail-front shaper alone: gain from a 1 MIP step at pre to the peak at sh
.include $ROOT/benches/supply.inc
.include $ROOT/benches/bias_diodes.inc
Xbias ibias vbp vdd vss bias_diodes
Xshaper pre sh sh ibias vbp vdd vss shaper

* 9.6 mV at pre is 1 MIP through Cf; the follower's gate loads sh
Vpre pre 0 PWL(0 0.8 20n 0.8 21n 0.8096)
Xfollower vdd sh out vss sky130_fd_pr__nfet_03v3_nvt L=0.6 W=7 nf=7 ad=1.015 as=1.015 pd=10.06 ps=10.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
Isink out vss 130u

.control
set num_threads=1
save v(sh)
tran 0.05n 200n
meas tran base avg v(sh) from=10n to=19n
meas tran low min v(sh) from=20n to=200n
meas tran t_low min_at v(sh) from=20n to=200n
let gain = (base - low) / 0.0096
let peaking = 1e9 * (t_low - 20.5n)
echo "gain_v_per_v = $&gain"
echo "peaking_ns = $&peaking"
echo "sh_idle_v = $&base"
.endc
.end
