* pintail-front model block run: preamp with its feedback bias, the idle injector and the shaper as its load
.param cdet=10p qmip=1 ileak=0 tq=20n
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/model/common.inc

Xpreamp in in pre vdd vss ibias vbp vcp vcn preamp
Xfbbias in pre ibias vbp vdd vss vcp vcn loop_rst fbbias
Xinjector in vinj inj_en inj_fire0 inj_fire1 inj_fire2 refresh por_n ibias vbp vdd vss injector
Xpor hold loop_rst por_n ibias vbp vdd vss por
Xshaper pre sh sh ibias vbp vdd vss shaper

* strip model
Cdet in vss {cdet}
Ileak in vss {ileak}
Icharge in vss PWL(0 0 {tq} 0 {tq+1n} {qmip*0.9613e-6} {tq+4n} {qmip*0.9613e-6} {tq+5n} 0) AC 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pre) v(in)

* charge gain and rise at three strip capacitances, and a large hit
foreach capacitance 5p 10p 20p
  alterparam cdet=$capacitance
  reset
  tran 0.05n 400n
  wrdata preamp_pulse_{$capacitance}.dat v(pre) v(in)
end
alterparam cdet=10p
alterparam qmip=10
reset
tran 0.05n 400n
wrdata preamp_pulse_10mip.dat v(pre) v(in)

* static law of the feedback transistor: leakage in the hit's polarity
alterparam qmip=1
reset
dc Ileak -0.4n 2n 0.1n
wrdata preamp_static_low.dat v(pre) v(in)
reset
dc Ileak 2.5n 100n 2.5n
wrdata preamp_static_high.dat v(pre) v(in)

* input-referred current noise at three strip capacitances
foreach capacitance 5p 10p 20p
  alterparam cdet=$capacitance
  alterparam ileak=0
  reset
  noise v(pre) Icharge dec 20 100 10G
  setplot previous
  wrdata preamp_noise_{$capacitance}.dat inoise_spectrum onoise_spectrum
end
.endc
.end
