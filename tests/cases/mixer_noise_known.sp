Known transconductor and IF port for the mixer noise estimate
* Qg is a VCCS from the voltage across a 50 ohm shunt with 100 fF, so G = gq Zp / (50 + Zp)
* and the shunt's noise referred to the EMF is 4kT 50 at every frequency. At the IF port
* a 200 ohm load is the only conductance besides the noiseless 100 ohm, and a VCCS from
* a 1 kohm resistor adds (10 mS)^2 4kT 1 kohm of noise current that is not thermal.
.temp 16.85
vin rfemf 0 dc 0 ac 1
rsource rfemf rf 50 noisy=0
rshunt rf 0 50
cshunt rf 0 100f
gq 0 vss_leg rf 0 0.09
lw_leg vss_leg 0 5p
rif ifp ifn 100 noisy=0
iif ifn ifp dc 0 ac 0
rload ifp ifn 200
rpair x 0 1k
gpair ifn ifp x 0 10m
rholdp ifp 0 1e9 noisy=0
rholdn ifn 0 1e9 noisy=0
.control
set num_threads=1
ac lin 61 20e9 35e9
write mixer_noise_gm.raw i(lw_leg)
noise v(vss_leg) vin lin 61 20e9 35e9
setplot noise1
write mixer_noise_rf.raw inoise_spectrum
alter vin acmag=0
alter iif acmag=1
ac lin 7 2e9 5e9
write mixer_noise_port.raw v(ifp) v(ifn)
noise v(ifp,ifn) iif lin 7 2e9 5e9
setplot noise3
write mixer_noise_if.raw inoise_spectrum
.endc
.end
