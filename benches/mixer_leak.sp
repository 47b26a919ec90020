Down-conversion mixer's LO leakage at rf, LO on and no tone
.include circuits/mixer_core.sp
.include circuits/coil.sp
.include circuits/mixer.sp

.param mount=1

* SUPPLY AND REFERENCE
vcc supply 0 {vdd}
iref3 0 iref3 0.5m
rref3 0 iref3 100k
cref3 0 iref3 1p

* LO AT 24.5 GHZ, -6 DBM AVAILABLE PER SIDE
vlop lop_emf 0 dc 0 sin(0 0.31698 24.5e9)
rlop lop_emf lop 50
vlon lon_emf 0 dc 0 sin(0 -0.31698 24.5e9)
rlon lon_emf lon 50

* RF SOURCE WITHOUT A TONE
vsource rfemf 0 0
rsource rfemf rf 50
rif ifp ifn 100

* MOUNTING
.include benches/mounting.sp

xmix rf lop lon ifp ifn vcc vss vss_leg iref3 mixer

.control
set num_threads=1
save v(rfemf) v(rf) v(lop_emf) v(lon_emf)
tran 1p 6n 0 1p
write mixer_leak.raw v(rfemf) v(rf) v(lop_emf) v(lon_emf)
.endc
.end
