* pintail-front buffer alone: small-signal gain at the idle level of sh
.include $ROOT/benches/supply.inc
.include $ROOT/benches/bias_diodes.inc
Xbias ibias vbp vdd vss bias_diodes
Xbuffer sh out ibias vbp vdd vss buffer
Vsh sh 0 0.9
Xswitch out vdd smp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
Xsample smp vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

.control
set num_threads=1
dc Vsh 0.89 0.91 0.01
let gain = (v(out)[2] - v(out)[0]) / 0.02
let idle = v(out)[1]
echo "gain_v_per_v = $&gain"
echo "out_idle_v = $&idle"
.endc
.end
