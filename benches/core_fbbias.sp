* pintail-front feedback bias alone: gate of the feedback transistor at idle
.include $ROOT/benches/supply.inc
Xfbbias in pre ibias vbp vdd vss vcp vcn vss fbbias

* input level, as the preamp holds it, through the strip bond
Vlevel level 0 0.63
Rlevel level in 1k
Rpre level pre 1k

.control
set num_threads=1
save v(xfbbias.vfb) v(xfbbias.vrep)
tran 100n 20u
meas tran vfb_v avg v(xfbbias.vfb) from=15u to=20u
meas tran vrep_v avg v(xfbbias.vrep) from=15u to=20u
.endc
.end
