Down-conversion mixer from the supply ramp through three tones to standby, LO on throughout
.include circuits/mixer_core.sp
.include circuits/coil.sp
.include circuits/mixer.sp

.param mount=1

* SUPPLY RAMP, REFERENCE FROM 20 NS, OFF FROM 150 NS
vcc supply 0 pwl(0 0 20n {vdd})
iref3 0 iref3_src pwl(0 0 20n 0 25n 0.5m 150n 0.5m 151n 0)
rref3 0 iref3_src 100k
cref3 0 iref3_src 1p
vsense3 iref3_src iref3 0

* LO AT 24.5 GHZ, -6 DBM AVAILABLE PER SIDE
* The crossings set lo_dbm to -9 and -3 dBm.
.param lo_dbm=-6
.param lo_amp={sqrt(0.4*pow(10, lo_dbm/10))}
vlop lop_emf 0 dc 0 sin(0 {lo_amp} 24.5e9)
rlop lop_emf lop 50
vlon lon_emf 0 dc 0 sin(0 {-lo_amp} 24.5e9)
rlon lon_emf lon 50

* THREE TONES OF -40 DBM AVAILABLE
vtone1 rfemf tone1 dc 0 sin(0 6.3246m 26.5e9)
vtone2 tone1 tone2 dc 0 sin(0 6.3246m 28e9)
vtone3 tone2 0 dc 0 sin(0 6.3246m 29.5e9)
rsource rfemf rf 50
rif ifp ifn 100

* MOUNTING
.include benches/mounting.sp

xmix rf lop lon ifp ifn vcc vss vss_leg iref3 mixer

.control
set num_threads=1
save v(rfemf) v(rf) v(lop_emf) v(lon_emf) v(ifp) v(ifn) v(supply) v(vcc) v(vss) v(iref3) v(xmix.eg)
+ v(xmix.xcore.com) v(xmix.xcore.line) v(xmix.xcore.x) v(xmix.xcore.pin3) v(xmix.xcore.line3)
+ v(xmix.xcore.xm3.sense) v(xmix.xcore.xm3.gate) v(xmix.xcore.xm3.arm) vcc#branch vsense3#branch
* The base line takes over 100 ns to settle at slow_cold, so the tones are read from
* 148 to 150 ns and standby from 238 to 240 ns.
tran 1p 240n 0 1p
let supply_v = v(supply)
let supply_i = -i(vcc)
let iref_i = i(vsense3)
let headroom_iref3 = v(vcc)-v(iref3)

.include benches/mixer_stress.sp
write mixer.raw v(rfemf) v(rf) v(lop_emf) v(lon_emf) v(ifp) v(ifn) supply_v supply_i iref_i headroom_iref3 $stress_vectors
.endc
.end
