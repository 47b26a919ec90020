LNA noise figure in high gain
.include circuits/lna_core.sp
.include circuits/coil.sp
.include circuits/coupled_coils.sp
.include circuits/lna.sp

* SUPPLY AND REFERENCES
vcc supply 0 {vdd}
iref1 0 iref1 0.5m
rref1 0 iref1 100k
cref1 0 iref1 1p
iref2 0 iref2 0.5m
rref2 0 iref2 100k
cref2 0 iref2 1p
vmode mode_src 0 0
rmode mode_src low_gain 1k

* NOISELESS SOURCE AND LOAD, F = 1 + AMPLIFIER NOISE OVER kT0
vin rfemf 0 dc 0 ac 1
rsource rfemf rfin 50 noisy=0
rload rfout 0 50 noisy=0

* MOUNTING
.include benches/mounting.sp

xdut rfin rfout vcc gnd iref1 iref2 low_gain lna

.control
set num_threads=1
noise v(rfout) vin lin 9 24e9 32e9
setplot noise1
write noise_hg.raw all
.endc
.end
