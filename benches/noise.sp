LNA noise figure in high gain
.include circuits/lna_core.sp
.include circuits/coil.sp
.include circuits/coupled_coils.sp
.include circuits/lna.sp

.param mode=0 mount=1

* SUPPLY AND REFERENCES
.include benches/supply.sp

* NOISELESS SOURCE AND LOAD, F = 1 + AMPLIFIER NOISE OVER kT0
vin rfemf 0 dc 0 ac 1
rsource rfemf rfin 50 noisy=0
rload rfout 0 50 noisy=0

* MOUNTING
.include benches/mounting.sp

xdut rfin rfout vcc vss vss2 vss_le1 vss_le2 iref1 iref2 low_gain lna

.control
set num_threads=1
noise v(rfout) vin lin 9 24e9 32e9
setplot noise1
write noise_hg.raw all
.endc
.end
