* pintail-front model block run: shaper driven by the preamp's recorded 1 MIP step, scaled, and loaded by the buffer
.param scale=1 pre_idle=@PRE_IDLE@
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/model/common.inc

* the preamp and its feedback bias only make vbp here; their output drives nothing
Xpreamp in in pre_idle vdd vss ibias vbp vcp vcn preamp
Xfbbias in pre_idle ibias vbp vdd vss vcp vcn vss fbbias
Cdet in vss 10p

* source in place of the preamp: the step that the preamp block run recorded, times scale
.include @DRIVE@
Rstep step_source pre 100

Xshaper pre sh sh ibias vbp vdd vss shaper
Xbuffer sh out ibias vbp vdd vss buffer
Xswitch out vdd smp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
Xsample smp vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pre) v(sh)

* 1, 5 and 10 MIP
foreach size 1 5 10
  alterparam scale=$size
  reset
  tran 0.05n 400n
  wrdata shaper_step_{$size}.dat v(pre) v(sh)
end

* output noise of the shaper alone, its input held by the source
alterparam scale=0
reset
noise v(sh) Vstep dec 20 100 10G
setplot previous
wrdata shaper_noise.dat onoise_spectrum
.endc
.end
