* pintail-front model block run: buffer from a stepped source at the shaper's idle level, with the sampling switch and 1 pF
.param step=-10m sh_idle=@SH_IDLE@
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/model/common.inc

* the preamp and its feedback bias only make vbp here
Xpreamp in in pre_idle vdd vss ibias vbp vcp vcn preamp
Xfbbias in pre_idle ibias vbp vdd vss vcp vcn vss fbbias
Cdet in vss 10p

Vstep step_source 0 PWL(0 {sh_idle} 20n {sh_idle} 21n {sh_idle+step})
Rstep step_source sh 100

Xbuffer sh out ibias vbp vdd vss buffer
Xswitch out vdd smp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
Xsample smp vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sh) v(smp)

* static transfer over the output swing
dc Vstep @SWEEP_LOW@ @SWEEP_HIGH@ 5m
wrdata buffer_static.dat v(sh) v(smp)
reset
tran 0.05n 100n
wrdata buffer_step.dat v(sh) v(smp)
.endc
.end
