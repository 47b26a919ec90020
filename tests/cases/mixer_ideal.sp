Ideal mixer with known conversion gains, LO leakage, supply and stress
* gains from available rf power to the 100 ohm IF load: +3, 0 and -3 dB at 2, 3.5 and 5 GHz
* LO in the IF load -10 dBm, LO into the rf source -70 dBm
* reference 0.5 mA until 3 ns, supply load 10 mA with it and 0.12 mA without
.param gain1=3 gain2=0 gain3=-3 lo_if=-10 lo_rf=-70 tone=6.3246m
.param qa_peak=1.3 qb_peak=1.4 ma_peak=-1.0 mb_peak=0.9

vsupply supply 0 pwl(0 0 0.2n 1.8)
rfeed supply vcc 1m

* RF SOURCE, ITS TERMINATION AND THE LEAKED LO
vtone1 rfemf tone1 dc 0 sin(0 {tone} 26.5e9)
vtone2 tone1 tone2 dc 0 sin(0 {tone} 28e9)
vtone3 tone2 0 dc 0 sin(0 {tone} 29.5e9)
rsource rfemf rf 50
brf rf 0 v=0.5*v(rfemf) + sqrt(2*50*1e-3*10^({lo_rf}/10))*sin(2*pi*24.5e9*time)

* LO, -6 DBM AVAILABLE PER SIDE
vlop lop_emf 0 dc 0 sin(0 0.31698 24.5e9)
rlop lop_emf 0 50
vlon lon_emf 0 dc 0 sin(0 -0.31698 24.5e9)
rlon lon_emf 0 50

* IF, EACH TONE AT sqrt(gain/2) OF ITS EMF
bdiff diff 0 v={tone}*(sqrt(10^({gain1}/10)/2)*sin(2*pi*2e9*time) + sqrt(10^({gain2}/10)/2)*sin(2*pi*3.5e9*time)
+ + sqrt(10^({gain3}/10)/2)*sin(2*pi*5e9*time)) + sqrt(2*100*1e-3*10^({lo_if}/10))*sin(2*pi*24.5e9*time)
bifp ifp 0 v=1.3 + 0.5*v(diff)
bifn ifn 0 v=1.3 - 0.5*v(diff)

* SUPPLY LOAD AND REFERENCE, OFF FROM 3 NS
vctl ctl 0 pwl(0 1 3n 1 3.01n 0.012)
bload vcc 0 i=10m*v(vcc)/1.8*v(ctl)
iref3 0 ref_src pwl(0 0 0.2n 0.5m 3n 0.5m 3.01n 0)
vsense3 ref_src ref 0
rref ref 0 1.8k

* STRESS: qa peaks at 2 ns, qb at 4.5 ns, ma at 2.5 ns, mb at 5 ns
vqa qa 0 pwl(0 0 0.5n 0.8 2n {qa_peak} 2.2n 0.8 4.5n 1.0 6n 0.8)
vqb qb 0 pwl(0 0 0.5n 0.8 2n 1.1 2.2n 0.8 4.5n {qb_peak} 4.7n 0.8)
vma ma 0 pwl(0 0 0.5n 0.2 2.5n {ma_peak} 2.7n 0.2 5n 0.5 6n 0.2)
vmb mb 0 pwl(0 0 0.5n 0.2 2.5n 0.7 2.7n 0.2 5n {mb_peak} 5.2n 0.2)

.control
set num_threads=1
tran 0.2p 6n 0 0.2p
let supply_v = v(supply)
let supply_i = -i(vsupply)
let iref_i = i(vsense3)
let headroom_iref3 = v(vcc) - v(ref)
let vce_qa = v(qa)
let vce_qb = v(qb)
let vmos_ma_gs = v(ma)
let vmos_mb_ds = v(mb)
write mixer.raw v(rfemf) v(rf) v(lop_emf) v(lon_emf) v(ifp) v(ifn) supply_v supply_i iref_i headroom_iref3 vce_qa vce_qb vmos_ma_gs vmos_mb_ds
write mixer_leak.raw v(rfemf) v(rf) v(lop_emf) v(lon_emf)
.endc
.end
