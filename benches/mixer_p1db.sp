Mixer single-tone compression at 28 GHz, then the strongest tone with the LO 3 dB up
.include circuits/mixer_core.sp
.include circuits/coil.sp
.include circuits/mixer.sp

.param amp=1m lo_dbm=-6 mount=1

* SUPPLY AND REFERENCE
vcc supply 0 {vdd}
iref3 0 iref3 0.5m
rref3 0 iref3 100k
cref3 0 iref3 1p

* LO, 24.5 GHZ FROM 50 OHM PER SIDE, IN ANTIPHASE
.param lo_amp={sqrt(0.4*pow(10, lo_dbm/10))}
vlop loemf_p 0 dc 0 sin(0 {lo_amp} 24.5e9)
rlop loemf_p lop 50
vlon loemf_n 0 dc 0 sin(0 {-lo_amp} 24.5e9)
rlon loemf_n lon 50

* 28 GHZ SOURCE AND 100 OHM DIFFERENTIAL IF LOAD
vin rfemf 0 dc 0 sin(0 {amp} 28e9)
rsource rfemf rf 50
rif ifp ifn 100

* MOUNTING
.include benches/mounting.sp

xmix rf lop lon ifp ifn vcc vss vss_leg iref3 mixer

.control
set num_threads=1
save v(rfemf) v(loemf_p) v(ifp) v(ifn) v(vcc) v(vss) v(xmix.eg) v(xmix.xcore.com) v(xmix.xcore.line) v(xmix.xcore.x)
+ v(xmix.xcore.pin3) v(xmix.xcore.line3) v(xmix.xcore.xm3.sense) v(xmix.xcore.xm3.gate) v(xmix.xcore.xm3.arm)

* SWEEP, LO -6 DBM PER SIDE
* A strong tone pulls the pair's base line down, and at 1.71 V the line settles over
* about 100 ns. Each step therefore runs 150 ns and is read over its last 2 ns.
let index = 0
foreach level -40 -12 -10 -8 -6 -4
  let amplitude = sqrt(0.4*10^($level/10))
  alterparam amp=$&amplitude
  reset
  tran 1p 150n 0 1p
  let if_v = v(ifp)-v(ifn)
  write mixer_p1db_{$&index}.raw v(rfemf) v(loemf_p) if_v
  let index = index + 1
end

* STRONGEST TONE, LO -3 DBM PER SIDE
alterparam lo_dbm=-3
reset
tran 1p 150n 0 1p
let if_v = v(ifp)-v(ifn)
.include benches/mixer_stress.sp
write mixer_p1db_strong.raw v(rfemf) v(loemf_p) if_v $stress_vectors
.endc
.end
