Mixer SSB noise figure at 3.5 GHz IF, an estimate from .noise with the switching pair held balanced (no LO drive)
.include circuits/mixer_core.sp
.include circuits/coil.sp
.include circuits/mixer.sp

.param mount=1

* ESTIMATE
* ngspice has no periodic noise analysis, so measure.mixer_noise combines three
* small-signal runs with the pair held balanced into the SSB noise figure at 3.5 GHz IF.
* 1. Qg's emitter current returns to the plane only through the via-stack estimate
*    lw_leg, so v(vss_leg) is that current times a fixed impedance. Referred to the EMF
*    it gives the noise of the current that Qg hands to the pair at the signal (28 GHz)
*    and the image (21 GHz), and the AC run gives Qg's transconductance there. The
*    pair's own noise is differential and the IF loads sit behind it, so little of
*    either reaches Qg's emitter.
* 2. .noise of the differential IF voltage, referred to a differential test current
*    at ifp and ifn. The loads' thermal noise follows the real part of the port's own
*    admittance from the AC run (Nyquist), and the rest is the pair's noise at balance.
* 3. The pair is taken as a tanh switch driven by -6 dBm per side into 50 ohm. Signal
*    and image reach the IF with half the switching function's fundamental (2/pi for an
*    ideal switch), and the pair's noise is scaled by the average of sech^2 over the LO
*    cycle.
* Assumptions: the emitter current stands for the collector current. On a copy with a
* sense resistor in the collector the transconductor's own noise figure agreed within
* 0.1 dB at 21 and 28 GHz, and Gm read 0.3 to 0.6 dB low, which overstates the IF side.
* The LO's third harmonic folds the bands at 70 and 77 GHz too; the same copy put them
* near 0.15 dB at tt, left out. The pair's noise is white, so its value at the IF
* stands for its value at the LO's sidebands. The LO reaches the bases at the port voltage of a matched termination.
* The source resistor is noiseless and the measurement adds its 290 K noise in both
* bands. The IF load is noiseless, and the LO source resistors are noisy at the
* circuit temperature.

* SUPPLY AND REFERENCE
vcc supply 0 {vdd}
iref3 0 iref3 0.5m
rref3 0 iref3 100k
cref3 0 iref3 1p

* RF SOURCE, LO PORTS AT 0 V, IF LOAD AND TEST CURRENT
vin rfemf 0 dc 0 ac 1
rsource rfemf rf 50 noisy=0
rlop lop 0 50
rlon lon 0 50
rif ifp ifn 100 noisy=0
iif ifn ifp dc 0 ac 0

* MOUNTING
.include benches/mounting.sp

xmix rf lop lon ifp ifn vcc vss vss_leg iref3 mixer

.control
set num_threads=1

* OPERATING POINT OF QG AND THE PIN
op
let qg_ic_ma = (@q.xmix.xcore.xqga.qnpn13g2[ic] + @q.xmix.xcore.xqgb.qnpn13g2[ic]) * 1e3
let qg_vce_v = v(xmix.xcore.com) - v(xmix.eg)
let qg_vbe_v = v(xmix.xcore.bg) - v(xmix.eg)
let pin3_headroom_v = v(vcc) - v(xmix.xcore.pin3)
print qg_ic_ma qg_vce_v qg_vbe_v pin3_headroom_v

* TRANSCONDUCTOR
ac lin 61 20e9 35e9
write mixer_noise_gm.raw i(lw_leg)
noise v(vss_leg) vin lin 61 20e9 35e9
setplot noise1
write mixer_noise_rf.raw inoise_spectrum

* IF SIDE
alter vin acmag=0
alter iif acmag=1
ac lin 7 2e9 5e9
write mixer_noise_port.raw v(ifp) v(ifn)
noise v(ifp,ifn) iif lin 7 2e9 5e9
setplot noise3
write mixer_noise_if.raw inoise_spectrum
.endc
.end
