* pintail-front channel: wiring of the leaf cells
.subckt channel in out ibias vinj inj_en inj_fire0 inj_fire1 inj_fire2 refresh hold por_n vdd vss
Xpreamp in in pre vdd vss ibias vbp vcp vcn preamp
Xfbbias in pre ibias vbp vdd vss vcp vcn loop_rst fbbias
Xshaper pre sh sh ibias vbp vdd vss shaper
Xbuffer sh out ibias vbp vdd vss buffer
Xinjector in vinj inj_en inj_fire0 inj_fire1 inj_fire2 refresh por_n ibias vbp vdd vss injector
Xpor hold loop_rst por_n ibias vbp vdd vss por
.ends channel
