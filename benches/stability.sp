* pintail-front stability: loop gain of the preamp and the shaper by Middlebrook's double injection
.param cdet=10p qmip=0 ileak=0 tq=1 en=0 b0=0 b1=0 b2=0 tfire=1 acq=0
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc

* the channel's own wiring, with a zero-volt break in each feedback loop
Xpreamp in return pre vdd vss ibias vbp vcp vcn preamp
Xfbbias return pre ibias vbp vdd vss vcp vcn loop_rst fbbias
Xshaper pre sh feedback ibias vbp vdd vss shaper
Xbuffer sh out ibias vbp vdd vss buffer
Xinjector in vinj inj_en inj_fire0 inj_fire1 inj_fire2 refresh por_n ibias vbp vdd vss injector
Xpor hold loop_rst por_n ibias vbp vdd vss por

* preamp: return (Cf and Mf) drives in (input gate, strip, injector)
Vinject_pre junction_pre return DC 0 AC 0
Vsense_pre junction_pre in DC 0
Iinject_pre 0 junction_pre DC 0 AC 0

* shaper: sh (OTA output) drives its feedback network
Vinject_sh junction_sh sh DC 0 AC 0
Vsense_sh junction_sh feedback DC 0
Iinject_sh 0 junction_sh DC 0 AC 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* preamp loop
alter vinject_pre acmag = 1
ac dec 40 1k 10G
alter vinject_pre acmag = 0
alter iinject_pre acmag = 1
ac dec 40 1k 10G
alter iinject_pre acmag = 0
let tv = -ac1.v(return) / ac1.v(in)
let ti = ac2.i(vinject_pre) / ac2.i(vsense_pre)
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata stability_preamp.dat tv_re tv_im ti_re ti_im

* shaper loop
alter vinject_sh acmag = 1
ac dec 40 1k 10G
alter vinject_sh acmag = 0
alter iinject_sh acmag = 1
ac dec 40 1k 10G
let tv = -ac3.v(sh) / ac3.v(feedback)
let ti = ac4.i(vinject_sh) / ac4.i(vsense_sh)
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata stability_shaper.dat tv_re tv_im ti_re ti_im
.endc
.end
