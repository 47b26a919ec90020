Resistive pad as the LNA, its output mismatched, for the noise figure and the available gain
* At 290 K a passive two-port's noise figure equals its available loss.
.param in_ac=1 out_ac=0
.temp 16.85
vmid rfemf 0 dc 0 ac {in_ac}
rsource rfemf rfin 50 noisy=0
r1 rfin 0 150.48
r2 rfin middle 37.35
r3 middle 0 150.48
r4 middle rfout 30
rload rfout outemf 50 noisy=0
vout outemf 0 dc 0 ac {out_ac}
.options num_threads=1

.control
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
.endc
.end
