* pintail-front preamp alone: charge gain at pre for 1 MIP on a 10 pF strip
.param cdet=10p
.include $ROOT/benches/supply.inc
Xpreamp in in pre vdd vss ibias vbp vcp vcn preamp
Xfbbias in pre ibias vbp vdd vss vcp vcn vss fbbias

* strip, and the shaper's input capacitance as the load on pre
Cdet in vss {cdet}
Icharge in vss PWL(0 0 20n 0 21n 0.9613u 24n 0.9613u 25n 0)
Xload pre vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

.control
set num_threads=1
save v(pre)
tran 0.05n 300n
meas tran base avg v(pre) from=10n to=19n
meas tran top max v(pre) from=20n to=300n
let gain = 1e3 * (top - base) / 3.8452
echo "gain_mv_per_fc = $&gain"
echo "pre_idle_v = $&base"
.endc
.end
