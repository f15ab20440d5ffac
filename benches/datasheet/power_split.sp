* pintail-front power split: idle supply current of each block from a transient
.param cdet=10p qmip=1 ileak=0 tq=20n en=0 b0=0 b1=0 b2=0 tfire=1 acq=1
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc

* the channel's own wiring, with each block's vdd through its own ammeter
Xpreamp in in pre vdd_preamp vss ibias vbp vcp vcn preamp
Xfbbias in pre ibias vbp vdd_fbbias vss vcp vcn loop_rst fbbias
Xshaper pre sh sh ibias vbp vdd_shaper vss shaper
Xbuffer sh out ibias vbp vdd_buffer vss buffer
Xinjector in vinj inj_en inj_fire0 inj_fire1 inj_fire2 refresh por_n ibias vbp vdd_injector vss injector
Xpor hold loop_rst por_n ibias vbp vdd_por vss por
Vpreamp vdd vdd_preamp 0
Vfbbias vdd vdd_fbbias 0
Vshaper vdd vdd_shaper 0
Vbuffer vdd vdd_buffer 0
Vinjector vdd vdd_injector 0
Vpor vdd vdd_por 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd_source) i(vsupply) i(vpreamp) i(vfbbias) i(vshaper) i(vbuffer) i(vinjector) i(vpor)
tran 1n 1u
let supply = -i(vsupply)
let preamp = i(vpreamp)
let fbbias = i(vfbbias)
let shaper = i(vshaper)
let buffer = i(vbuffer)
let injector = i(vinjector)
let por = i(vpor)
let source = v(vdd_source)
wrdata power_split.dat source supply preamp fbbias shaper buffer injector por
.endc
.end
