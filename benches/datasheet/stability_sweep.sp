* pintail-front stability sweep: the preamp's loop gain from no strip to 20 pF, by Middlebrook's double injection
.param cdet=10p qmip=0 ileak=0 tq=1 en=0 b0=0 b1=0 b2=0 tfire=1 acq=0
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc

* the channel's own wiring, with a zero-volt break in the preamp's loop, as in benches/stability.sp
Xpreamp in return pre vdd vss ibias vbp vcp vcn preamp
Xfbbias return pre ibias vbp vdd vss vcp vcn loop_rst fbbias
Xshaper pre sh sh ibias vbp vdd vss shaper
Xbuffer sh out ibias vbp vdd vss buffer
Xinjector in vinj inj_en inj_fire0 inj_fire1 inj_fire2 refresh por_n ibias vbp vdd vss injector
Xpor hold loop_rst por_n ibias vbp vdd vss por

* return (Cf and Mf) drives in (input gate, strip, injector)
Vinject_pre junction_pre return DC 0 AC 0
Vsense_pre junction_pre in DC 0
Iinject_pre 0 junction_pre DC 0 AC 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* strip capacitances; the list is STABILITY_STRIPS in pintail/datasheet.py
foreach strip 0p 0.5p 1p 2p 3p 5p 7p 10p 15p 20p
  alter cdet = $strip
  alter vinject_pre acmag = 1
  alter iinject_pre acmag = 0
  ac dec 40 1k 10G
  let tv = -v(return) / v(in)
  let tv_re = real(tv)
  let tv_im = imag(tv)
  set voltage_plot = $curplot
  alter vinject_pre acmag = 0
  alter iinject_pre acmag = 1
  ac dec 40 1k 10G
  let ti = i(vinject_pre) / i(vsense_pre)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  let tv_re = {$voltage_plot}.tv_re
  let tv_im = {$voltage_plot}.tv_im
  wrdata stability_sweep_{$strip}.dat tv_re tv_im ti_re ti_im
  destroy all
end
.endc
.end
