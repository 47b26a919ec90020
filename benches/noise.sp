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
* Ground return and supply feed of the IP to the ideal ground and source.
lw_gnd gnd gnd_wire 20p                         ; estimated wire load
rw_gnd gnd_wire 0 0.1                           ; estimated wire load, skin-effect loss at 28 GHz
lw_vcc supply vcc_wire 20p                     ; estimated wire load
rw_vcc vcc_wire vcc 0.1                         ; estimated wire load

xdut rfin rfout vcc gnd iref1 iref2 low_gain lna

.control
set num_threads=1
noise v(rfout) vin lin 9 24e9 32e9
setplot noise1
write noise_hg.raw all
.endc
.end
