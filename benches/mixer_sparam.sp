Mixer S-parameters at rf and both LO ports, switching pair held balanced: both LO inputs at 0 V DC, no LO drive
.include circuits/mixer_core.sp
.include circuits/coil.sp
.include circuits/mixer.sp

.param mount=1

* SUPPLY AND REFERENCE
vcc supply 0 {vdd}
iref3 0 iref3 0.5m
rref3 0 iref3 100k
cref3 0 iref3 1p

* PORTS AND IF LOAD
vp1 rf 0 dc 0 ac 1 portnum 1 z0 50
vp2 lop 0 dc 0 ac 0 portnum 2 z0 50
vp3 lon 0 dc 0 ac 0 portnum 3 z0 50
rif ifp ifn 100

* MOUNTING
.include benches/mounting.sp

xmix rf lop lon ifp ifn vcc vss vss_leg iref3 mixer

.control
set num_threads=1
sp lin 151 20e9 35e9
write mixer_sparam.raw S_1_1 S_2_2 S_3_3
.endc
.end
