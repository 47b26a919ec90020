Behavioural amplifier in standby, then turned on by two reference currents
* gain from EMF to load is v(ctl): 0.01 in standby, 2 (6.02 dB) once settled
.param qa_peak=1.3 qb_peak=1.1 ma_peak=-1.0 mb_peak=0.9

vcc vcc 0 pwl(0 0 0.5n 1.8)
vctl ctl 0 pwl(0 0.01 3n 0.01 4n 2 6n 2 6.01n 1.5 8n 1.5 8.01n 2)
vemf rfemf 0 sin(0 6.3m 28e9)
rsource rfemf rfin 50
rin rfin 0 50
bamp rfout 0 v=v(rfin)*v(ctl)
rload rfout 0 50

* supply load: 0.15 mA in standby, 10 mA once the gain is up
bload vcc 0 i=v(vcc)/1.8*(v(ctl) > 1 ? 10m : 0.15m)

* references of 0.5 mA and 0.4 mA stepping on at 3 ns
iref1 0 ref1a pwl(0 0 3n 0 3.1n 0.5m)
vsense1 ref1a ref1 0
rref1 ref1 0 2k
iref2 0 ref2a pwl(0 0 3n 0 3.1n 0.4m)
vsense2 ref2a ref2 0
rref2 ref2 0 2k

* stress: qa peaks at 2 ns, qb at 5 ns, ma at 2.5 ns, mb at 6 ns
vqa qa 0 pwl(0 0 0.5n 0.8 2n {qa_peak} 2.2n 0.8)
vqb qb 0 pwl(0 0 0.5n 0.8 5n {qb_peak} 5.2n 0.8)
vma ma 0 pwl(0 0 0.5n 0.2 2.5n {ma_peak} 2.7n 0.2)
vmb mb 0 pwl(0 0 0.5n 0.2 6n {mb_peak} 6.2n 0.2)

.control
set num_threads=1
tran 1p 13n 0 1p
let supply_v = v(vcc)
let supply_i = -i(vcc)
let iref1_i = i(vsense1)
let iref2_i = i(vsense2)
let vce_qa = v(qa)
let vce_qb = v(qb)
let vmos_ma_gs = v(ma)
let vmos_mb_ds = v(mb)
set mos_vectors = ( vmos_ma_gs vmos_mb_ds )
write standby.raw v(rfemf) v(rfout) supply_v supply_i iref1_i iref2_i vce_qa vce_qb $mos_vectors
.endc
.end
