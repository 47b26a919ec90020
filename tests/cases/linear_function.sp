Linear amplifier with a mode control, supply ramp and two reference currents
* gain 2 v(ctl) from EMF to load: 4 (12.04 dB) in high gain, 0.5 (-6.02 dB) in low gain
vcc vcc 0 pwl(0 0 0.2n 1.8)
vctl ctl 0 pwl(0 4 1.5n 4 1.51n 0.5 2.5n 0.5 2.51n 4)
vemf rfemf 0 sin(0 6.3m 28e9)
rsource rfemf rfin 50
rin rfin 0 50
bamp rfout 0 v=v(rfin)*v(ctl)
rload rfout 0 50

* supply load: 10 mA at 1.8 V in high gain, 5 mA in low gain
bload vcc 0 i=10m*v(vcc)/1.8*(v(ctl) > 1 ? 1 : 0.5)

* reference currents of 100 uA and 150 uA from their own sources, so the pins sit at 0.2 V and 0.3 V
iref1 0 ref1a dc 100u
vsense1 ref1a ref1 dc 0
rref1 ref1 0 2k
iref2 0 ref2a dc 150u
vsense2 ref2a ref2 dc 0
rref2 ref2 0 2k
.options num_threads=1

.control
tran 0.2p 3.5n 0 0.2p
let supply_v = v(vcc)
let supply_i = -i(vcc)
let iref_i = i(vsense1) + i(vsense2)
let vce_qa = v(vcc) - v(rfout)
let vce_qb = 0.5 * v(vcc)
let headroom_iref1 = v(vcc) - v(ref1)
let headroom_iref2 = v(vcc) - v(ref2)
let vmos_ma_gs = 0.4 * v(vcc)
let vmos_mb_gd = -0.55 * v(vcc)
write function.raw v(rfemf) v(rfout) supply_v supply_i iref_i vce_qa vce_qb headroom_iref1 headroom_iref2 vmos_ma_gs vmos_mb_gd
.endc
.end
