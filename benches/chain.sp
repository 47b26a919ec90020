LNA into the mixer: conversion gain in both modes, low-gain compression and a noise figure estimate
.include circuits/lna_core.sp
.include circuits/coil.sp
.include circuits/coupled_coils.sp
.include circuits/lna.sp
.include circuits/mixer_core.sp
.include circuits/mixer.sp

.param mode=0 mount=1 lo_dbm=-6
.param amp_low=0 amp_mid=0 amp_high=0 amp_image=0
.param link=1m load=1e12 in_ac=1 out_ac=0 mixer_source=1e12 mixer_ac=0 if_ac=0

* SUPPLY AND REFERENCES
.include benches/supply.sp
iref3 0 iref3 0.5m
rref3 0 iref3 100k
cref3 0 iref3 1p

* LO, 24.5 GHZ FROM 50 OHM PER SIDE, IN ANTIPHASE
.param lo_amp={sqrt(0.4*pow(10, lo_dbm/10))}
vlop loemf_p 0 dc 0 sin(0 {lo_amp} 24.5e9)
rlop loemf_p lop 50
vlon loemf_n 0 dc 0 sin(0 {-lo_amp} 24.5e9)
rlon loemf_n lon 50

* TONES AT 26.5, 28 AND 29.5 GHZ, AND THE IMAGE AT 21 GHZ
* The source resistor is noiseless, so the LNA's .noise gives F = 1 + its own noise over kT0.
vlow rfemf tone1 dc 0 sin(0 {amp_low} 26.5e9)
vmid tone1 tone2 dc 0 ac {in_ac} sin(0 {amp_mid} 28e9)
vhigh tone2 tone3 dc 0 sin(0 {amp_high} 29.5e9)
vimage tone3 0 dc 0 sin(0 {amp_image} 21e9)
rsource rfemf rfin 50 noisy=0

* LINK AND LNA LOAD
* The chain runs with the link closed and the load open. For the LNA's own noise
* figure and S-parameters the link opens and a noiseless 50 ohm load takes its place.
rlink rfout rf {link}
rload rfout outemf {load} noisy=0
vout outemf 0 dc 0 ac {out_ac}

* THE MIXER'S OWN SOURCE, OPEN IN THE CHAIN
vmixer mixeremf 0 dc 0 ac {mixer_ac}
rmixer mixeremf rf {mixer_source} noisy=0

* IF LOAD AND TEST CURRENT
rif ifp ifn 100 noisy=0
iif ifn ifp dc 0 ac {if_ac}

* MOUNTING, SHARED BY BOTH BLOCKS
.include benches/mounting.sp

xlna rfin rfout vcc vss vss2 vss_le1 vss_le2 iref1 iref2 low_gain lna
xmix rf lop lon ifp ifn vcc vss vss_leg iref3 mixer

.control
set num_threads=1
save v(rfemf) v(loemf_p) v(ifp) v(ifn) v(rfin) v(rfout) v(outemf) lw_leg#branch
let tone = sqrt(0.4*10^(-40/10))
let index = 0

* THREE TONES AT -40 DBM, HIGH GAIN THEN LOW GAIN
foreach mode 0 1.2
  if $mode = 0
    set name = hg
  else
    set name = lg
  end
  alterparam mode=$mode
  alterparam amp_low=$&tone
  alterparam amp_mid=$&tone
  alterparam amp_high=$&tone
  reset
  tran 1p 10n 0 1p
  let if_v = v(ifp)-v(ifn)
  write chain_{$name}.raw v(rfemf) v(loemf_p) if_v
end

* IMAGE AT 21 GHZ ONTO THE 3.5 GHZ IF, HIGH GAIN
alterparam mode=0
alterparam amp_low=0
alterparam amp_mid=0
alterparam amp_high=0
alterparam amp_image=$&tone
reset
tran 1p 10n 0 1p
let if_v = v(ifp)-v(ifn)
write chain_image.raw v(rfemf) v(loemf_p) if_v

* LOW-GAIN SWEEP AT 28 GHZ
* A strong tone moves the mixer's bias for some tens of ns. Each step runs 50 ns, after
* which the chain's gain stayed within 0.02 dB of its value at 150 ns at slow_cold.
alterparam mode=1.2
alterparam amp_image=0
foreach level -40 -26 -23 -20 -17 -14
  let amplitude = sqrt(0.4*10^($level/10))
  alterparam amp_mid=$&amplitude
  reset
  tran 1p 50n 0 1p
  let if_v = v(ifp)-v(ifn)
  write chain_lg_{$&index}.raw v(rfemf) v(loemf_p) if_v
  let index = index + 1
end

* NOISE FIGURE, AN ESTIMATE
* measure.chain combines by Friis the LNA's noise figure and available gain from 50 ohm
* with the mixer's SSB estimate of measure.mixer_noise. That estimate counts 50 ohm of
* source noise in the image band, where the chain feeds the mixer the LNA's own output
* noise at 21 GHz.

* LNA ALONE IN HIGH GAIN: NOISE, THEN S21 AND S22 AT 28 GHZ
alterparam mode=0
alterparam amp_mid=0
alterparam link=1e12
alterparam load=50
reset
noise v(rfout) vmid lin 9 24e9 32e9
setplot previous
write chain_lna_noise.raw all
ac lin 1 28e9 28e9
write chain_lna_forward.raw v(rfemf) v(rfin) v(rfout) v(outemf)
alterparam in_ac=0
alterparam out_ac=1
reset
ac lin 1 28e9 28e9
write chain_lna_reverse.raw v(rfemf) v(rfin) v(rfout) v(outemf)

* MIXER ALONE FROM 50 OHM, PAIR HELD BALANCED, FOR MEASURE.MIXER_NOISE
* The same runs as the mixer_noise bench: the LO sources sit at 0 V in .ac and .noise.
alterparam out_ac=0
alterparam mixer_source=50
alterparam mixer_ac=1
reset
ac lin 61 20e9 35e9
write mixer_noise_gm.raw i(lw_leg)
noise v(vss_leg) vmixer lin 61 20e9 35e9
setplot previous
write mixer_noise_rf.raw inoise_spectrum
alterparam mixer_ac=0
alterparam if_ac=1
reset
ac lin 7 2e9 5e9
write mixer_noise_port.raw v(ifp) v(ifn)
noise v(ifp,ifn) iif lin 7 2e9 5e9
setplot previous
write mixer_noise_if.raw inoise_spectrum
.endc
.end
