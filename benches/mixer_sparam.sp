Mixer S-parameters at rf and both LO ports and the IF response, switching pair held balanced: both LO inputs at 0 V DC, no LO drive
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
iif ifn ifp dc 0 ac 0                          ; IF test current, on only in the ac run

* MOUNTING
.include benches/mounting.sp

xmix rf lop lon ifp ifn vcc vss vss_leg iref3 mixer

.control
set num_threads=1
sp lin 151 20e9 35e9
write mixer_sparam.raw S_1_1 S_2_2 S_3_3

* IF RESPONSE
* A differential current into the IF nodes with the rf port quiet gives the transimpedance
* of the loads, their capacitors, the pair's collectors and the 100 ohm load.
alter @vp1[acmag]=0
alter @iif[acmag]=1
ac lin 200 0.1e9 20e9
let if_z = v(ifp)-v(ifn)
write mixer_if.raw if_z
.endc
.end
